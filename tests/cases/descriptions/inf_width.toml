[[mosfet]]
name = "inf_width"
kind = "nfet"
w = inf
l = 0.15
