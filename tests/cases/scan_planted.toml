# ----------------------------------------------------------------------------------------------
# scan_planted.toml: shapes above Metal1 planted in a copy of the clean slice
# ----------------------------------------------------------------------------------------------
# Boxes are left, bottom, right, top in um on GDS layer and datatype. The Via1 cut is the lower
# layer, so it is reported first.

[[box]]
layer = [10, 0]
at    = [0.20, 1.40, 0.40, 2.60]

[[box]]
layer = [19, 0]
at    = [0.21, 2.31, 0.40, 2.50]

[expect]
line = "2 shapes above Metal1, first Via1 19/0 at (0.21, 2.31; 0.4, 2.5) um"
