* a balanced PMOS pair with the substrate node and its two resistors, as Magic writes them
.subckt substrate da db ga gb s b
X0 da ga s b sky130_fd_pr__pfet_01v8 w=1 l=1
X1 db gb s b sky130_fd_pr__pfet_01v8 w=1 l=1
C0 da s 1.0e-15
C1 db s 1.0e-15
C2 b untied_substrate 2.9e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends substrate
