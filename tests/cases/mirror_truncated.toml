w = 4
l = 1.0
fingers = 2
cascode_w = [40, 
