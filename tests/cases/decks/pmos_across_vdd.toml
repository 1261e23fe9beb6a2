# Review case U4: PMOS members facing across the VDD rail (centre y 3.78),
# the second mirrored about it, each source strapped to it. The drains end
# 0.88 um from the rail centre, so their vertical gap is 1.76 um, and their
# horizontal gap is the second member's x less 0.47 um (1.785 um as placed).
top = "imsep_rdff_1"

[cells.p_stage]
Activ   = [[0.00, 0.00, 1.00, 0.50]]
GatPoly = [[0.40, -0.18, 0.53, 0.68]]
Cont    = [[0.12, 0.17, 0.28, 0.33], [0.72, 0.17, 0.88, 0.33]]
Metal1  = [[0.07, 0.12, 0.33, 1.38], [0.67, 0.12, 0.93, 0.38]]
pSD     = [[-0.14, -0.14, 1.14, 0.64]]
NWell   = [[-0.31, -0.31, 1.31, 0.81]]

[cells.imsep_rdff_1_d]
instances = [{ cell = "p_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1_cws]
instances = [{ cell = "p_stage", at = [0.00, 0.00] }]

[cells.imsep_rdff_1]
Metal1     = [[-0.50, 3.56, 6.00, 4.00]]
prBoundary = [[-0.50, 1.80, 6.00, 5.80]]
labels     = [["VDD", 0.00, 3.78]]
instances  = [
    { cell = "imsep_rdff_1_d",   at = [0.000, 2.40] },
    { cell = "imsep_rdff_1_cws", at = [2.255, 5.16], mirror = true },
]
