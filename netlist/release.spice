* Release logic: ENBL_Q delay, output gating and the VCC-absent clamp
* (the down-shifters to VDD are dshift cells beside it at the top level)

.subckt release ENBL CMP_VCC CMP_VDD VBP VCC_OK VDD_OK RST_N VCC VDD VSS

* ENBL inverse
xe1p ENB ENBL VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n ENB ENBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rise delay: one bias unit charges CD, ENB empties it at once
* 0.25 uA into CD reaches the trip of the inverter below; CD is set so that the delay is at least three
* loaded constants of V06 at the fast, hot corner, where the constant is shortest
xdu DU VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp CD ENB DU VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn CD ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd CD VSS sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25

* trip on CD at about one PMOS threshold under VCC: a wide PMOS against a long, narrow NMOS, so the
* inverter turns over only as xs1p turns off; that is about 0.55 VCC at ss_cold and 0.8 VCC at ff_hot, so
* the delay of the PTAT unit, whose current is smallest when cold, is spread less over the corners than
* with a trip at a fixed fraction of VCC (a Schmitt trigger at 0.6 VCC gave 5.2 constants of V06 at ss_cold
* against 3.5 at ff_hot); CD rises slowly and once, so no hysteresis is needed
xs1p SO CD VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n SO CD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ENBL_Q = ENBL and the delayed copy, so a falling ENBL clears it at once
* ENBL_Q pulls up only through two bias units, like the outputs below
xqs1 QS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqs2 QS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1p DLY SO VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n DLY SO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3p QB DLY VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4p QB ENBL VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3n QB DLY Q1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq4n Q1 ENBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5p ENBL_Q QB QS VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq5n ENBL_Q QB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCC_OK
xa1p AB CMP_VCC VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2p AB ENBL_Q VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1n AB CMP_VCC A1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2n A1 ENBL_Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3p VCC_OK AB AS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3n VCC_OK AB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VDD_OK, NAND3 with CMP_VCC, since nothing is vouched for while VCC itself is low
xb1p BB CMP_VDD VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p BB ENBL_Q VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4p BB CMP_VCC VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n BB CMP_VDD B1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2n B1 ENBL_Q B2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb4n B2 CMP_VCC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb3p VDD_OK BB BS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3n VDD_OK BB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RST_N, NAND3 and inverter
xr1p RB ENBL_Q VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p RB CMP_VCC VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3p RB CMP_VDD VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n RB ENBL_Q R1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr2n R1 CMP_VCC R2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3n R2 CMP_VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr4p RST_N RB RS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4n RST_N RB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pull-ups, two bias units each
* after a fast switch-off the logic nodes keep about 0.35 V and every gate follows VCC up from there; with
* VBP at VCC no output can rise, whatever state the gates before it resolve to
xas1 AS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xas2 AS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs1 BS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs2 BS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1 RS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2 RS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCC-absent clamp, on VDD
* after a fast switch-off every VCC output keeps about 0.45 V through its PMOS drain junction, and a gate fed
* from such a node follows VCC up on the next ramp; with VCC held at 0.5 to 1.0 V at ss_cold the comparators
* run outside their supply range while VBP, pulled under VSS by the drop, still biases them, and the flags
* rose to VCC in half the restart samples (doc/failures.rst); CLR is VDD while VCC is under the threshold
* of xvn plus that of a core-oxide diode under it (1.28 V at ff 125 C to 1.76 V at ss -40 C in a DC sweep
* of this block, 1.53 V at tt; about 1 V under the 2.7 V at which a release may come) and grounds ENBL,
* the delay node and the outputs, so the flags stay low and the next ramp starts from zero
* the clamp's devices take VCC only on their gates; only the bias reset below drives VCC-domain nodes
* xvp lifts CLRI at once while VCC is under about 0.8 V; the weak pull-up holds it above that
xvp CLRI VCC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvw1 CLRI VSS VW VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; two 0.42/20 in series: 0.10 to 0.15 uA from VDD with VCC at 2.7 V (same sweep)
xvw2 VW VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the pull-down conducts once VCC passes the threshold of xvn plus the diode xvd under it; microamps at 2.7 V
* two thick-oxide thresholds (2.3 to 2.5 V at ss_cold) left RST_N held at 2.7 V in two ss_cold samples
xvn CLRI VCC VS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* core-oxide diode: VS stays under 1 V, within the device's 1.8 V
xvd VS VS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the stack pulls CLRI only down to the diode's 0.46 to 0.63 V (ff 125 C to ss -40 C), near a clamp's
* threshold when hot; two inverters on VDD give CLR full levels; the first one's long NMOS keeps its
* current small while CLRI sits at that level
xvi1p CLRB CLRI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi1n CLRB CLRI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvi2p CLR CLRB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvi2n CLR CLRB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias reset: while CLR is high VBP is tied to VCC, so the bias line holds no charge through a partial VCC
* drop or a VCC-off gap and every ramp gets the cold start's kick from an empty line; nothing flows from VDD
* into VCC. xrbn ties it while VCC is under about one threshold, xrbp above |Vtp|; xrbp's gate CLRV is a
* VCC-domain copy of CLR inverted, which rises to VCC once CLR lets go, so xrbp is off at any VCC after that
xrbn VBP CLR VCC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp VBP CLRV VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrvn CLRV CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrvp CLRV VSS VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak pull-up: draws only while CLR is high
* smallest nfets: with VDD on the gate each sinks microamps, ample for 50 fF; off, 60 pA at ff_hot
xce ENBL CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc CD CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcq ENBL_Q CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca VCC_OK CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb VDD_OK CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcr RST_N CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads (remove when drawn)
cw1 ENB VSS 5f
cw2 CD VSS 10f
cw3 SO VSS 5f
cw4 DLY VSS 5f
cw5 QB VSS 5f
cw6 ENBL_Q VSS 15f
cw7 AB VSS 5f
cw8 BB VSS 5f
cw9 RB VSS 5f
cw12 DU VSS 5f
cw15 B2 VSS 5f
cw16 AS VSS 5f
cw17 BS VSS 5f
cw18 RS VSS 5f
cw19 QS VSS 5f
cw20 CLR VSS 10f
cw20a CLRI VSS 5f
cw20b CLRB VSS 5f
cw21 VW VSS 5f
cw22 VS VSS 5f
cw23 CLRV VSS 5f

.ends release
