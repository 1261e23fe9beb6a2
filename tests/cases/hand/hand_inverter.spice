* hand_inverter: ideal switches, 20k up and 10k down, 10 fF inside
.subckt hand_inverter A Y VDD VSS
rup   VDD up 20k
sup   up Y VSS A swlow
sdown Y down A VSS swhigh
rdown down VSS 10k
rinup VDD inup 10k
sinup inup n VSS A swlow
sindn n indn A VSS swhigh
rindn indn VSS 10k
cint  n VSS 10f
.model swlow  sw vt=-0.6 vh=0 ron=1 roff=1e15
.model swhigh sw vt=0.6 vh=0 ron=1 roff=1e15
.ends hand_inverter
