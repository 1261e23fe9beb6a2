# Cell list given as a single string
[library]
cells = "imsep_cwsp_1"
