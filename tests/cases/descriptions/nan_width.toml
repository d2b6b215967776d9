[[mosfet]]
name = "nan_width"
kind = "nfet"
w = nan
l = 0.15
