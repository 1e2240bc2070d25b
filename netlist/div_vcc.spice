* VCC divider

.subckt div_vcc VCC VCCS VSS

* string of eight equal units, VCCS at two of eight
* unit w=1.41 l=279: 412 kOhm, 393 um2 (0.23% sigma a unit); eight make 3.30 MOhm, 1.0 uA at 3.3 V
xr1 VCC n7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr2 n7 n6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr3 n6 n5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr4 n5 n4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr5 n4 n3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr6 n3 VCCS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr7 VCCS n1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xr8 n1 VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279

* speed-up capacitor across the upper six units
* the comparator gates and the strips load VCCS with about 1 pF against 0.62 MOhm, so VCCS lagged a fast
* VCC drop by about 0.5 us; the cap makes the divider's ratio hold at high frequency as well
xcs VCC VCCS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* end dummies
xrd1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279
xrd2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=279

* estimated wire loads (remove when drawn)
cw1 VCCS VSS 10f
cw2 n7 VSS 5f
cw3 n6 VSS 5f
cw4 n5 VSS 5f
cw5 n4 VSS 5f
cw6 n3 VSS 5f
cw7 n1 VSS 5f

.ends div_vcc
