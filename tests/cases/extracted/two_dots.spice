* a capacitance that is not a number
.subckt two_dots da db ga gb s b
C0 da s 1..5e-15
C1 db s 1.0e-15
.ends two_dots
