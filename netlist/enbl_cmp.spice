* Regulation comparator

.subckt enbl_cmp LV3 LV2 LOOP_OK VBP ENBL VCC VSS

* tail, two bias units
* 0.5 uA at 27 C; the threshold is a current ratio, so the bias line's own mismatch and level drop out
xt1 TAIL VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail boost while LOOP_OK is low
* the input gates see the wells as several pF until the pair conducts; 1.1 to 4.5 uA (W/L 0.42/12, strong
* inversion, TAIL at 1.3 V) keeps the pair conducting while LV2 and LV3 come up, before ENBL may rise. It is
* no larger because it also charges the mirror's diode node above its running level, which after LOOP_OK
* holds DROP high whatever the drop (below); that must end before the gate's delay does at ff, 125 C and
* 2.7 V, where the core still settles after LOOP_OK. A smaller boost (W/L 0.42/20) let DROP rise and fall
* twice at ss_cold (doc/failures.rst)
xbs HB LOOP_OK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl TAIL VSS HB VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, one well on the common source
* L = 4 keeps the pair deep in weak inversion: pfet tt L4, 1.4e-9 A/um on the LV2 side and 3.1e-10 A/um on
* the LV3 side give gm/ID 19.7 and 20.4 of at most 21.3 (ss_cold 24.7 of 27.3, ff_hot 15.0 of 15.9); at L = 8
* and 36 um the pair sat nearer moderate inversion and the threshold lost 6% of its ratio to the drop from
* -40 to 125 C, at L = 4 it loses 3%; 4 x 72 x 4 = 1152 um2 a side (DR4)
xpa1 PX LV3 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpa2 PX LV3 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpa3 PX LV3 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpa4 PX LV3 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpd1 PD LV2 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpd2 PD LV2 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpd3 PD LV2 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58
xpd4 PD LV2 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=72 l=4 ad=20.88 as=20.88 pd=144.58 ps=144.58

* cascodes, gates on VSS, wells on their sources
xka X VSS PX PX sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkd XD VSS PD PD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* X clamp, well on X
* holds X near one PMOS Vth, so the cascode and the pair's drains never swing to the tail and back
xcl VSS VSS X X sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ratioed mirror load, units of 4/20
* plain units: the inner node of a self-cascoded unit floated to 3.4 V at ss_cold while XD rose (false solution)
* the comparator trips where the LV2 devices carry 23/5 = 4.6 times the current density of the LV3 devices;
* threshold over the regulated drop (enbl_cmp threshold sweep: DC, ideal core, bias generator as in bg_ota):
* 0.892, 0.878 and 0.864 at -40, 27 and 125 C at tt, 0.888 to 0.864 at ss, 0.897 to 0.865 at ff
* nfet tt L16 (the table's longest; the units are L 20): 18 nA a unit, 4.5e-9 A/um, gm/ID 18.2 of at most 27.5;
* 80 um2 a unit, 400 um2 on the LV3 side, 1840 um2 on the LV2 side
xmd01 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd02 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd03 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd04 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd05 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd06 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd07 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd08 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd09 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd10 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd11 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd12 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd13 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd14 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd15 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd16 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd17 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd18 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd19 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd20 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd21 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd22 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd23 XD XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output, five units
xma1 X XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 X XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 X XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma4 X XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma5 X XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, its load a copy of the LV2 side
* four units' copy, 70 nA, six times the leaker below; YL high when the drop is above the threshold
* nfet tt L1 G18: 2.1e-7 A/um; 4/1 trips X near 0.7 V, 0.3 V under the clamp
xc1 YL X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyl1 YPL XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyl2 YPL XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyl3 YPL XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xyl4 YPL XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xydl YPL YPL VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xyol YL YPL VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* YL leaker
* four bias units in series feed 60 nA into an NMOS diode; the leaker (two 0.42/20 in series) sinks about
* 12 nA, so a pair too starved to copy any current leaves ENBL low
xk1 K1 VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2 K2 VBP K1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3 K3 VBP K2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk4 LK VBP K3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlkd LK LK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlla YL LK LL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xllb LL LK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold buffer
* long pfet sets the threshold near the nfet Vth and draws only nA from a mid-level Y
xilp YLB YL VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiln YLB YL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrp DROP YLB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrn DROP YLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOOP_OK delayed on its rise for the gate
* the boost's end steps the tail down from 1.1 to 4.5 uA to 0.5 uA; the mirror's diode node (about 2500 um2 of
* gates) holds its charge for several tenths of a microsecond, the output units keep sinking the boosted
* current and X falls, so DROP reads high whatever the drop; the gate waits for the mirror to settle, and at
* ss_cold for the tap's dip after LOOP_OK; at -40 C with VCC at 3.6 V the dip outlasts it (doc/failures.rst).
* Four bias units in series (60 nA at tt) charge a 17.6 um2 gate to the inverter's trip: LOOP_OK to the
* delayed LOOP_OK takes about 0.66 us at ff_hot, 0.80 us there with VCC at 2.7 V, 0.92 us at tt and 1.41 us at
* ss_cold (ramp10, 10 ns step).
* LD sits at VCC or VSS, so the chain draws current only while LOOP_OK is low
xdli_p LB LOOP_OK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdli_n LB LOOP_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xds1 D1 VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds2 D2 VBP D1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds3 D3 VBP D2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds4 LD VBP D3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cleared at once when LOOP_OK falls
xdrs LD LB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate capacitor, about 50 fF once LD passes the NMOS threshold; a 9 um2 gate let DROP's false high through
* at ff_hot (ENBL at 5.9% tap error), 16 um2 with the inverter's PMOS on LD left ss_cold sample 25 at 10.5%,
* 17.6 um2 with the trip below gives 8.4% there (doc/failures.rst)
xdc VSS LD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LDB's load is one bias unit, so LD trips where a 0.42/4 NMOS sinks one unit: 1.15 V at ss_cold and 1.18 V
* there with VCC at 3.6 V, 1.01 V at ff, 125 C, 2.7 V and 1.09 V at ff_hot (a weak PMOS on LD tripped 1.04
* and 1.16 V at ss_cold, 0.86 and 0.98 V at ff); the delay is 1.41 us at ss_cold and 1.17 us there with VCC
* at 3.6 V (ramp10, 10 ns step). Once LOOP_OK is high the unit flows through the NMOS (0.25 uA at tt)
xdi1p LDB VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdi1n LDB LD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LDB held high while LOOP_OK is low, so LOKD is low from the ramp's start, before the bias unit conducts
xdi1r LDB LOOP_OK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi2p LOKD LDB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdi2n LOKD LDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate with the delayed LOOP_OK
xg1p ENB DROP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p ENB LOKD VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n ENB DROP G1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xg2n G1 LOKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output, pulled up only through two bias units
* after a fast switch-off the logic nodes keep about 0.35 V and every gate follows VCC up from there; with
* VBP at VCC the output cannot rise, whatever state the gates before it resolve to
xos1 OS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xos2 OS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xop ENBL ENB OS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon ENBL ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (remove when drawn)
cw1 TAIL VSS 20f
cw2 HB VSS 5f
cw3 PX VSS 10f
cw5 PD VSS 10f
cw6 X VSS 10f
cw8 XD VSS 15f
cw12 YL VSS 10f
cw14 YPL VSS 5f
cw16 K1 VSS 5f
cw17 K2 VSS 5f
cw18 K3 VSS 5f
cw19 LK VSS 5f
cw20 LL VSS 5f
cw22 YLB VSS 5f
cw24 DROP VSS 5f
cw25 ENB VSS 5f
cw26 G1 VSS 5f
cw28 OS VSS 5f
cw29 LB VSS 5f
cw30 D1 VSS 5f
cw31 D2 VSS 5f
cw32 D3 VSS 5f
cw33 LD VSS 5f
cw34 LDB VSS 5f
cw35 LOKD VSS 5f

.ends enbl_cmp
