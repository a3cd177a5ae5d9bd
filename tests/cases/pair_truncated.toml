w = 80
l = 0.13
fingers = [20, 
