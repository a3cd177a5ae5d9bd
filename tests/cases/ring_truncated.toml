kind = "substrate"
opening_w = 6
opening_h = [4, 
