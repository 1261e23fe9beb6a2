# Two NMOS members in a row on the VSS rail. Each source is strapped down to
# VSS, and the drain spans x 0.53 to 1.00 of the stage, so the drain gap is
# the second member's x less 0.47 um (2.51 um as placed).
top = "imsep_rdff_1"

[cells.n_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, -0.80, 0.33, 0.38], [0.67, 0.12, 0.93, 0.38]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1]
Metal1     = [[-0.50, -1.00, 6.00, -0.60]]
prBoundary = [[-0.50, -1.20, 6.00, 1.20]]
labels     = [["VSS", 0.00, -0.80]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.00, 0.00] },
    { cell = "imsep_rdff_1_cws", at = [2.98, 0.00] },
]
