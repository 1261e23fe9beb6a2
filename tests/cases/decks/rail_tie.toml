# NMOS drains of the two members 3.00 um apart. The second member also holds
# an NMOS with both diffusions strapped to VSS, whose left edge (x 1.80) is
# 0.80 um from the first member's drain.
top = "imsep_rdff_1"

[cells.n_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, -0.80, 0.33, 0.38], [0.67, 0.12, 0.93, 0.38]]

[cells.n_tied]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, -0.80, 0.33, 0.38], [0.67, -0.80, 0.93, 0.38]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [
    { cell = "n_stage", at = [0.00, 0.00] },
    { cell = "n_tied",  at = [-1.67, 0.00] },
]

[cells.imsep_rdff_1]
Metal1     = [[-0.50, -1.00, 6.00, -0.60]]
prBoundary = [[-0.50, -1.20, 6.00, 1.20]]
labels     = [["VSS", 0.00, -0.80]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.00, 0.00] },
    { cell = "imsep_rdff_1_cws", at = [3.47, 0.00] },
]
