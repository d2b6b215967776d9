[[mosfet]]
name = "fingers_past"
kind = "nfet"
w = 0.42
l = 0.15
fingers = 65
