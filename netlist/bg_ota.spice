* Bandgap loop amplifier and bias

.subckt bg_ota INN INP OUT TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC VSS

* PTAT bias generator, weak-inversion beta multiplier
xpbias_a VBP VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit: pfet tt L8 G8 1.28e-7 A/um -> 0.25 uA
xpbias_b VBN VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit mirror into the NMOS diode
xnbias_b VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; nfet tt L1 G18 2.1e-7 A/um -> 0.25 uA at 1.25e-7, weak inversion; small gates keep VBN quick
xnbias_a1 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; K = 8 units, deeper in weak inversion
xnbias_a2 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a3 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a4 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a5 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a6 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a7 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_a8 VBP VBN RS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias RS VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=232.6  ; 344 kOhm = n VT ln 8 / 0.25 uA

* weak-inversion tail bias
xntail VBT VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; copy of the NMOS diode, 0.25 uA
xptail_diode VBT VBT VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; pfet tt L2 G18 2.3e-8 A/um -> 0.25 uA at 2.5e-8
xptail_1 TAIL VBT VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; tail 4 x 0.28 uA, weak inversion for headroom at low VCC
xptail_2 TAIL VBT VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xptail_3 TAIL VBT VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xptail_4 TAIL VBT VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, wells at the common source
xpin_na XD INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; 1600 um2 a side: 12 mV um -> 0.3 mV
xpin_nb XD INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6  ; pfet tt L8 G18 5.5e-9 A/um: 0.5 uA over 200 um, weak inversion
xpin_nc XD INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpin_nd XD INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpin_pa X INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpin_pb X INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpin_pc X INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6
xpin_pd X INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=50 l=8 ad=14.5 as=14.5 pd=100.6 ps=100.6

* NMOS mirror, weak inversion with source degeneration
* nfet tt L16 G15: 2.75e-8 A/um -> 0.6 uA in 20 um; XD 1.07 V with the drop at every corner, 0.25 V under TAIL at ff_hot
* 320 um2 a side: 8.2 mV um -> 0.46 mV, times gm_n/gm_p below 0.3 at the input
xnmir_da XD XD SD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmir_db XD XD SD VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmir_oa X XD SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmir_ob X XD SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 250 kOhm: gm R = 2.2 at tt (150 mV), so gm_n/gm_p = 0.24; 1015 um2 strips, 0.15% a side
xrmir_d SD VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=349
xrmir_o SO VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=349

* second stage, sized so that X sits at the mirror's XD and the pair carries no systematic offset
xnout OUT X XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; nfet tt L2 G8: 1.29e-6 A/um -> 3.2 uA at VGS 1.0 V, so X = XD = 1.07 V
xnlimit XS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; about 7 uA: a large step cannot drive OUT12 below V_BE, where LV1 and LV2 carry no error
* PTAT load, 44 bias units (11 uA at tt): core 7 uA, string 1 uA, second stage 3 uA
* repeated units, since a wider or shorter PMOS does not track the unit's narrow-width threshold over corners
xpload_01 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_02 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_03 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_04 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_05 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_06 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_07 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_08 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_09 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_10 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_11 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_12 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_13 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_14 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_15 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_16 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_17 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_18 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_19 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_20 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_21 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_22 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_23 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_24 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_25 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_26 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_27 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_28 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_29 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_30 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_31 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_32 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_33 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_34 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_35 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_36 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_37 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_38 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_39 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_40 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_41 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_42 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_43 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpload_44 OUT VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation with nulling resistor
xcc XZ OUT sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; 0.4 pF: 63 deg phase margin at tt with the monitor loads
xrz X XZ VSS sky130_fd_pr__res_xhigh_po w=1.41 l=67.67  ; 100 kOhm, about 1/gm of the second stage: no right-half-plane zero

* loop sense, quarter copy of the second stage with hysteresis
xnok NOK X XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  ; quarter of the second stage: 0.8 uA in regulation
xpok_stay NOK VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; about 0.09 uA: LOOP_OK stays while the stage sinks 0.36 uA
xpok_enter NOKP VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; another 0.09 uA until LOOP_OK: enters at 0.72 uA
xpok_switch NOK LOOP_OK NOKP VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror sense: PSN falls once the pair has charged the mirror to near its running level
* a mirror device without degeneration at under half its current trips XD about 0.1 V under its running level
xnps PSN XD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpps PSN VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half unit
xpps_1 XHOLD_N PSN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnps_1 XHOLD_N PSN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpps_2 XHOLD XHOLD_N VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnps_2 XHOLD XHOLD_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* X hold until the mirror is ready
* X is tied to a diode replica of xnout fed with 11 bias units, the second stage's running share, so
* OUT12 cannot ride to the load's ceiling while the pair is still off; LOOP_OK counts only after the hold
xphs_sw HSS XHOLD_N VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_01 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_02 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_03 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_04 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_05 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_06 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_07 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_08 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_09 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_10 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphs_11 XR VBP HSS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhs_rep XR XR XSR VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; replica of xnout
xnhs_lim XSR VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; replica of xnlimit
* the limit of the second stage is bypassed while held, so xnout sinks the replica's current
xnhs_bypass XS XHOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhs_bypass_rep XSR XHOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhs_tie X XHOLD XR VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail pre-charge until the pair conducts
* the pair's wells and the drawn TAIL line hang on TAIL as a few pF; sixteen units charge them before the
* pair may switch
xppc_1 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_2 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_3 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_4 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_5 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_6 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_7 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_8 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_9 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_10 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_11 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_12 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_13 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_14 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_15 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_16 PC VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppc_sw TAIL PCB PC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pre-charge end: a small fifth device of the pair conducts once TAIL reaches the pair's level
xpcs PCS INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 1/20 of a side, common to both: no offset
xnpcs PCS VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 15 nA
* PCS cannot rise above TAIL: an NMOS against a half unit reads it
xppcs_1 PCBN VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpcs_1 PCBN PCS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppcs_2 PCB PCBN VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpcs_2 PCB PCBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost end, latched: set by LOOP_OK, cleared only while HOLD or XHOLD is high
* a boost that followed LOOP_OK made a limit cycle with it after restarts at ss_cold: the boost moved X
* across LOOP_OK's thresholds every 2 us
xpeb_a EBM1 HOLD VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpeb_b EBM2 XHOLD EBM1 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpeb_c ENDB EBQB EBM2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xneb_a ENDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneb_b ENDB XHOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xneb_c ENDB EBQB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpebq_a EBM3 LOOP_OK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpebq_b EBQB ENDB EBM3 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnebq_a EBQB LOOP_OK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnebq_b EBQB ENDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LOOP_OK = not (NOK or HOLD or XHOLD)
xpnor_a NORM NOK VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long gates: NOK moves slowly
xpnor_b NORM2 HOLD NORM VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnor_c OKB XHOLD NORM2 VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnor_a OKB NOK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnor_b OKB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnor_c OKB XHOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv_1 OKN OKB VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninv_1 OKN OKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The output stage pulls up only through two bias units, so LOOP_OK stays low
* while the bias is absent, when the sense nodes float (VCC of 1 to 2 V).
xpinv_2 LOOP_OK OKN OKS VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xninv_2 LOOP_OK OKN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpok_src_a OKS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; unit: 0.5 uA in all, rises in about 0.4 us into 70 fF
xpok_src_b OKS VBP VCC VCC sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bg_ota
