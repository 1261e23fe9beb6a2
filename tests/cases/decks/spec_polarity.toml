# Separation asked of drains of opposite polarity
[separation]
minimum_um = 2.50
polarity   = "opposite"

[separation.groups.imsep_rdff_1]
members = ["imsep_rdff_1_d", "imsep_rdff_1_cws"]
