* level-1 stand-ins for the kit's two devices, sizes in um as the kit takes them
.param vdd=1.8
.model nlevel1 nmos level=1 vto=0.45 kp=250u lambda=0.1 tox=4n cgso=0.3n cgdo=0.3n cj=1m mj=0.5 cjsw=0.1n
.model plevel1 pmos level=1 vto=-0.45 kp=90u lambda=0.1 tox=4n cgso=0.3n cgdo=0.3n cj=1m mj=0.5 cjsw=0.1n
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M0 d g s b nlevel1 w={w * 1u} l={l * 1u} ad={ad * 1p} as={as * 1p} pd={pd * 1u} ps={ps * 1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M0 d g s b plevel1 w={w * 1u} l={l * 1u} ad={ad * 1p} as={as * 1p} pd={pd * 1u} ps={ps * 1u}
.ends
