# 33 characters, one past the longest GDSII structure name
[[mosfet]]
name = "name_one_past_the_gdsii_limit_33c"
kind = "nfet"
w = 0.42
l = 0.15
