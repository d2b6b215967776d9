* a capacitor value with a unit suffix, which the reader must refuse rather than misread
.subckt suffixed da db ga gb s b
C0 da s 1.000f
C1 db s 1.000e-15
.ends suffixed
