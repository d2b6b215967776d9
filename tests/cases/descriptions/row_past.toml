# 2 x 2 units x 16 fingers and 2 x 1 dummies, 66 gates in the row
[[pair]]
name = "row_past"
kind = "nfet"
w = 0.42
l = 0.15
fingers = 16
units = 2
dummies = 1
