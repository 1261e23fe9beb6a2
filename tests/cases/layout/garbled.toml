[row]
height_um = 3.78
site = "CoreSite
