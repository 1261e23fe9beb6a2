# Group naming a member subcell that the small layouts don't place
[separation]
minimum_um = 2.50
polarity   = "same"

[separation.groups.imsep_rdff_1]
members = ["imsep_rdff_1_d", "imsep_rdff_1_cwz"]
