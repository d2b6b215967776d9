* a capacitor line cut short
.subckt garbled da db ga gb s b
C0 da s 1.000e-15
C1 db s
.ends garbled
