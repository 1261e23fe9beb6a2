* hand_buffer: two ideal-switch inverters in series, unequal up and down
.subckt hand_buffer A X VDD VSS
cin   A VSS 15f

* first stage: 20k up, 10k down, into 10 fF
rup1  VDD up1 20k
sup1  up1 n VSS A swlow
sdn1  n dn1 A VSS swhigh
rdn1  dn1 VSS 10k
cn    n VSS 10f

* second stage: 2k up, 4k down, into the load
rup2  VDD up2 2k
sup2  up2 X VSS n swlow
sdn2  X dn2 n VSS swhigh
rdn2  dn2 VSS 4k

* 5 fF beside the second stage, charged as X rises
rups  VDD ups 10k
sups  ups s VSS n swlow
sdns  s dns n VSS swhigh
rdns  dns VSS 10k
cs    s VSS 5f

* leakage: 240 Meg always, 120 Meg more while A is high
rleak VDD VSS 240meg
sleak VDD lk A VSS swhigh
rlk   lk VSS 120meg

.model swlow  sw vt=-0.6 vh=0 ron=1 roff=1e15
.model swhigh sw vt=0.6 vh=0 ron=1 roff=1e15
.ends hand_buffer
