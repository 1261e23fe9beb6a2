# Library section without its cells
[library]
layout = "build/gds/{cell}.gds"
