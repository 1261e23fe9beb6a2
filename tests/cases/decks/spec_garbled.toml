# Table header without its closing bracket
[separation
minimum_um = 2.50
polarity   = "same"
