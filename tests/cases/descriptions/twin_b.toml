[[mosfet]]
name = "twin"
kind = "pfet"
w = 0.5
l = 0.15
