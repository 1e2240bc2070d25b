* Schmitt down-shifter, VCC-domain logic to the core rail VDD
* IN reaches gates only, so nothing flows between VCC and VDD through this cell

.subckt dshift IN OUT VDD VSS

* stacked nfets with the xf3n feedback put the upper threshold near 1.2 V; the lower one sits near
* the nfet Vth (0.9 V at -40 C), above the 0.45 to 0.6 V that a VCC-domain output keeps after VCC is cut
* the load, one 0.42/20 pfet with its gate on VSS, gives 40 to 200 nA, drawn only while IN is high;
* one unit, not two in series, so that FA, with the MIM below on it, still rises within about 1 us
* at ss_cold once IN falls
xf1p FA VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1n FA IN FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n FB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback: with FA high it lifts FB, so IN must rise further before FA falls
xf3n VDD FA FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FA starts with VDD: without this, a core rail that switches on in nanoseconds leaves FA at VSS until the
* load charges it, and OUT shows a runt of about 0.1 us; a 3x3 um MIM (about 20 fF) against some 12 fF
* on FA lifts it past the output inverter's threshold at once
xcf FA VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* output inverter, 2:1 so the rise matches the fall at 1.8 V
xf4p OUT FA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf4n OUT FA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (remove when drawn)
cw1 FA VSS 5f
cw2 FB VSS 5f

.ends dshift
