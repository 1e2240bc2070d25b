* VDD power-on detect: POR is high from the time VDD can drive logic until an RC on VDD
* has charged past a Schmitt threshold. With VCC off every monitor output is low, so this
* is the only mark of VDD coming up for the reset logic.
* Re-arm: when VDD falls, PC follows it down through the drain junctions of xrp1 and xrp2 to the n-well on
* VDD, so PC is left about 0.6 V above VDD's low level; the next pulse starts from there and
* is shorter, not absent, as long as VDD has fallen under about 0.6 V.

.subckt vdd_por POR VDD VSS

* RC: two 0.42/20 pfets in series, gates on VSS, give 20 to 100 nA into a 0.6 pF MIM capacitor, so PC
* reaches the Schmitt's 1.0 to 1.2 V threshold about 4 to 20 us after VDD, several 1 MHz core clocks
xrp1 PQ VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 PC VSS PQ VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp PC VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* Schmitt stage on PC, as in dshift: stacked nfets, feedback xs3n, weak load
xs1p SP VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p SA VSS SP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n SA PC SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n SB PC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n VDD SA SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SA starts with VDD, so POR is high from the moment VDD can drive logic; 4x4 um MIM against some
* 10 fF on SA
xcs SA VDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* two inverters: SA is high while PC is low, and POR follows it with drive
xi1p SI SA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n SI SA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p POR SI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n POR SI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (remove when drawn)
cw1 PC VSS 5f
cw5 PQ VSS 5f
cw2 SA VSS 5f
cw3 SB VSS 5f
cw4 SI VSS 5f

.ends vdd_por
