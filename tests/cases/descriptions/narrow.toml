[[mosfet]]
name = "nmos_minimum"
kind = "nfet"
w = 0.415
l = 0.15
fingers = 4
