# NMOS members facing across the VSS rail (centre y 0), the second mirrored
# about it. The drains end 0.80 um from the rail centre, so their vertical
# gap is 1.60 um, and their horizontal gap is the second member's x less
# 0.47 um (1.20 um as placed).
top = "imsep_rdff_1"

[cells.n_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, 0.12, 0.33, 1.30], [0.67, 0.12, 0.93, 0.38]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1]
Metal1     = [[-0.50, -0.22, 6.00, 0.22]]
prBoundary = [[-0.50, -1.60, 6.00, 1.60]]
labels     = [["VSS", 0.00, 0.00]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.00, -1.30] },
    { cell = "imsep_rdff_1_cws", at = [1.67, 1.30], mirror = true },
]
