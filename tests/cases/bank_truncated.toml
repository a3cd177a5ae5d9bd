unit_w = 10
unit_l = 10
groups = {A = 1, B =
