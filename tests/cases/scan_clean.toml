# ----------------------------------------------------------------------------------------------
# scan_clean.toml: a slice drawn on poly and Metal1 only
# ----------------------------------------------------------------------------------------------
# Boxes are left, bottom, right, top in um. Layers are GDS layer and datatype as written, so that
# a wrong layer table in the scan fails here.

top = "zu_clean"

# Activ, GatPoly, Cont and prBoundary
[[box]]
layer = [1, 0]
at    = [0.30, 0.40, 0.66, 1.20]

[[box]]
layer = [5, 0]
at    = [0.43, 0.20, 0.53, 3.40]

[[box]]
layer = [6, 0]
at    = [0.35, 0.60, 0.51, 0.76]

[[box]]
layer = [189, 0]
at    = [0.00, 0.00, 0.96, 3.78]

# Metal1 drawing, pin, obstruction and fill
[[box]]
layer = [8, 0]
at    = [0.00, -0.22, 0.96, 0.22]

[[box]]
layer = [8, 2]
at    = [0.31, 1.50, 0.55, 2.30]

[[box]]
layer = [8, 4]
at    = [0.60, 1.50, 0.80, 2.30]

[[box]]
layer = [8, 22]
at    = [0.10, 2.60, 0.30, 2.80]

# Pin label on Metal1
[[text]]
layer  = [8, 25]
string = "A"
at     = [0.43, 1.90]

# Subcell with a Metal1 strap, placed twice
[sub]
name = "zu_clean_strap"
at   = [[0.00, 3.56], [0.00, 0.00]]

[[sub.box]]
layer = [8, 0]
at    = [0.00, 0.00, 0.96, 0.44]
