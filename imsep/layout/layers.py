# ----------------------------------------------------------------------------
# layers.py                SG13G2 GDS layer numbers
# ----------------------------------------------------------------------------

ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
METAL1     = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LBL = (8, 25)
METAL2     = (10, 0)
PSD        = (14, 0)
VIA1       = (19, 0)
VIA2       = (29, 0)
METAL3     = (30, 0)
NWELL      = (31, 0)
VIA3       = (49, 0)
METAL4     = (50, 0)
VIA4       = (66, 0)
METAL5     = (67, 0)
TOPVIA1    = (125, 0)
TOPMETAL1  = (126, 0)
TOPVIA2    = (133, 0)
TOPMETAL2  = (134, 0)
BOUNDARY   = (189, 4)

# Metal2 and every layer above it, bottom up
UPPER = {
    "Metal2":    METAL2,
    "Via2":      VIA2,
    "Metal3":    METAL3,
    "Via3":      VIA3,
    "Metal4":    METAL4,
    "Via4":      VIA4,
    "Metal5":    METAL5,
    "TopVia1":   TOPVIA1,
    "TopMetal1": TOPMETAL1,
    "TopVia2":   TOPVIA2,
    "TopMetal2": TOPMETAL2,
}
