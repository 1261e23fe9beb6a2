# Library of no cells
[library]
cells = []
