* the subcircuit never ends
.subckt unended da db ga gb s b
C0 da s 1.000e-15
C1 db s 1.000e-15
