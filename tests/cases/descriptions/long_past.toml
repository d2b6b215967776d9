# one grid step past the longest gate of the kit's model bins
[[mosfet]]
name = "long_past"
kind = "nfet"
w = 0.42
l = 20.005
