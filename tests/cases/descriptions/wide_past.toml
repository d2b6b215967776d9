# one grid step past the widest finger of the kit's model bins
[[mosfet]]
name = "wide_past"
kind = "nfet"
w = 1000.005
l = 0.15
