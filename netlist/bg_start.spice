* Bandgap start-up kick and assist

.subckt bg_start VBP VBN TAIL LV2 LV3 LOOP_OK HOLD XHOLD VCC VSS

* bias sense: K stays high while the bias current is missing
xpsense_1 K VSS KP1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up, always on, L = 80 in all: 0.38 uA at 3.3 V, so K and the kick rise before VCC reaches 2.7 V at ss_cold
xpsense_2 KP1 VSS KP2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsense_3 KP2 VSS KP3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsense_4 KP3 VSS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsense_src SN VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half unit, 0.125 uA: follows VBP at once
xnsense_diode SN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; small node, no bias-generator load
xnsense K SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; six copies: 0.75 uA against the pull-up, K fires under half the running bias

* kick, pulls the bias PMOS gates down while K is high
* VBP carries about 4 pF of mirror gates; the sense ends the kick at half the running bias, before any
* mirror of VBP passes twice its running current
xnkick VBP K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 1 uA

* HOLD buffers K
xphold_1 KB K VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak PMOS: K trips near the NMOS threshold
xnhold_1 KB K VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold_2 HOLD KB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhold_2 HOLD KB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* assist enable, high until LOOP_OK
xpassist ASSIST LOOP_OK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnassist ASSIST LOOP_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail boost, PTAT units switched by LOOP_OK
xpboost_1 BOOST VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; two units, 0.5 uA: the tail stays under 1.5 times its running 1.2 uA
xpboost_2 BOOST VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboost_sw TAIL LOOP_OK BOOST VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LV2 and LV3 pull-downs, PTAT sinks switched by XHOLD: they end with the X hold, once the pair conducts
xnpull2_sw LV2 XHOLD P2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch at the sensitive node: off leakage only
xnpull2_src P2 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 25 nA
xnpull3_sw LV3 XHOLD P3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpull3_src P3 VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bg_start
