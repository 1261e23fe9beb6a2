# NMOS drains of the two members 3.00 um apart, and a PMOS in the second
# member whose drain (x 2.08 to 2.55, y 1.50 to 2.00) lies 1.08 um right of
# and 1.00 um above the first member's NMOS drain.
top = "imsep_rdff_1"

[cells.n_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, -0.80, 0.33, 0.38], [0.67, 0.12, 0.93, 0.38]]

[cells.p_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, 0.12, 0.33, 1.30], [0.67, 0.12, 0.93, 0.38]]
pSD     = [[-0.14, -0.14, 1.14, 0.64]]
NWell   = [[-0.31, -0.31, 1.31, 0.81]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [
    { cell = "n_stage", at = [0.00, 0.00] },
    { cell = "p_stage", at = [-1.92, 1.50] },
]

[cells.imsep_rdff_1]
Metal1     = [[-0.50, -1.00, 6.00, -0.60], [-0.50, 2.60, 6.00, 3.00]]
prBoundary = [[-0.50, -1.20, 6.00, 3.20]]
labels     = [["VSS", 0.00, -0.80], ["VDD", 0.00, 2.80]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.00, 0.00] },
    { cell = "imsep_rdff_1_cws", at = [3.47, 0.00] },
]
