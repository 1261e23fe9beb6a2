# Small rule file: good names beside one fault each
metal1_drw = polygons(8, 0)
activ_drw  = polygons(1, 0)
widened    = metal1_drw.sized(0.1.um)
count      = metal1_drw.count()
logger.info("metal1_drw has #{count} polygons")

twice      = metal1_drw.not(activ_drw)
twice      = metal1_drw.and(activ_drw)
unread     = metal1_drw + activ_drw
smoothed   = metal1_drw.smoothed(0.1.um)
unknown    = frobnicate(8, 0)
looped     = looped.not(activ_drw)
broken     = missing_layer.and(activ_drw)

connect(metal1_drw, activ_drw)
