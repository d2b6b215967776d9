mosfet = [1, 2]
