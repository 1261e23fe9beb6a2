# Three NMOS members in a row on the VSS rail, stages as in nmos_row. As
# placed, the drain gap is 2.60 um from xa to xb and 3.00 um from xb to xc.
top = "imsep_tmrdff_1"

[cells.n_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, -0.80, 0.33, 0.38], [0.67, 0.12, 0.93, 0.38]]

[cells.imsep_tmrdff_1_xa]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_tmrdff_1_xb]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_tmrdff_1_xc]
instances = [{ cell = "n_stage", at = [0.00, 0.00] }]

[cells.imsep_tmrdff_1]
Metal1     = [[-0.50, -1.00, 10.00, -0.60]]
prBoundary = [[-0.50, -1.20, 10.00, 1.20]]
labels     = [["VSS", 0.00, -0.80]]
instances  = [
    { cell = "imsep_tmrdff_1_xa", at = [0.00, 0.00] },
    { cell = "imsep_tmrdff_1_xb", at = [3.07, 0.00] },
    { cell = "imsep_tmrdff_1_xc", at = [6.54, 0.00] },
]
