# PMOS stack drawn as in the built cells: Activ, GatPoly, Cont and Metal1 in
# the member, pSD and NWell in the top cell. The first member holds two PMOS
# in series, drain at x 0.00 to 0.47, the node between the gates at 0.60 to
# 1.00 and the source, strapped up to VDD, at 1.13 to 1.60. The second member
# holds one PMOS whose drain starts 0.53 um right of its x, so the node is
# 2.00 um from it and the outer drain 2.53 um.
top = "imsep_rdff_1"

[cells.p_stack]
Activ   = [[0.00, 0.00, 1.60, 0.50]]
GatPoly = [[0.47, -0.18, 0.60, 0.68], [1.00, -0.18, 1.13, 0.68]]
Cont    = [[0.16, 0.17, 0.32, 0.33], [1.30, 0.17, 1.46, 0.33]]
Metal1  = [[0.11, 0.12, 0.37, 0.38], [1.25, 0.12, 1.51, 1.38]]

[cells.p_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, 0.12, 0.33, 1.38], [0.67, 0.12, 0.93, 0.38]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "p_stack", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [{ cell = "p_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1]
Metal1     = [[-0.80, 1.16, 6.00, 1.60]]
pSD        = [[-0.80, -0.14, 6.00, 0.64]]
NWell      = [[-0.80, -0.31, 6.00, 1.80]]
prBoundary = [[-0.80, -0.50, 6.00, 2.00]]
labels     = [["VDD", 0.00, 1.38]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.00, 0.00] },
    { cell = "imsep_rdff_1_cws", at = [2.47, 0.00] },
]

# The outer drain goes on into Activ of the top cell, as the member's
# diffusions do where they join the cell's own logic.
[variant.shared]
Activ = [[-0.60, 0.00, 0.20, 0.50]]
