segment_w = 2
segment_l = 8
segments = [8, 
