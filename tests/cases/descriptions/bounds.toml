# w, l and the name at their upper bounds
[[mosfet]]
name = "nmos_at_bounds_w1000_l20_name_32"
kind = "nfet"
w = 1000.0
l = 20.0
