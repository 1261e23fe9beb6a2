* strike current into 10 kohm, from a 1.2 V rail and from ground
Vrail rail 0 1.2
Rhigh high rail 10k
Rlow  low  0    10k
