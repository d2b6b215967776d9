* no capacitance on db
.subckt no_drain da db ga gb s b
C0 da s 1.000e-15
C1 ga s 1.000e-15
.ends no_drain
