# A cell with a labelled Metal1 rail and nothing else
top = "imsep_rdff_1"

[cells.imsep_rdff_1]
Metal1     = [[0.00, -0.22, 2.00, 0.22]]
prBoundary = [[0.00, -0.50, 2.00, 1.00]]
labels     = [["VSS", 1.00, 0.00]]
