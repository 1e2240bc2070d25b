* needle-guard monitor top level

.subckt needle_guard VCC VDD VSS V12 V10 V08 V06 V05 V04 ENBL VCC_OK VDD_OK RST_N RSTN_1V8
+ ENBL_1V8 VCC_OK_1V8 VDD_OK_1V8 VDD_POR

* reference and taps
xcore VCC VSS out12 lv1 lv2 lv3 vbp loop_ok bg_core
xtaps out12 V12 V10 V08 V06 V05 V04 VSS tap_string

* supply dividers
xdiv_vcc VCC vccs VSS div_vcc
xdiv_vdd VDD vdds VSS div_vdd

* comparators
xenbl lv3 lv2 loop_ok vbp ENBL VCC VSS enbl_cmp
xcmp_vcc vccs V06 vbp cmp_vcc VCC VSS bor_cmp
xcmp_vdd vdds V06 vbp cmp_vdd VCC VSS bor_cmp

* release
xrelease ENBL cmp_vcc cmp_vdd vbp VCC_OK VDD_OK RST_N VCC VDD VSS release

* down-shifted copies for the reset logic on VDD, and VDD's own power-on detect
xds_rst RST_N RSTN_1V8 VDD VSS dshift
xds_enbl ENBL ENBL_1V8 VDD VSS dshift
xds_vcc_ok VCC_OK VCC_OK_1V8 VDD VSS dshift
xds_vdd_ok VDD_OK VDD_OK_1V8 VDD VSS dshift
xpor VDD_POR VDD VSS vdd_por

* estimated wire loads (remove when drawn)
* core to string and to the comparator block
cw_out12 out12 VSS 30f
cw_lv2 lv2 VSS 30f
cw_lv3 lv3 VSS 30f
cw_loop_ok loop_ok VSS 20f
* bias line runs past every comparator and the release cell
cw_vbp vbp VSS 50f
* V06 fans out to both brown-out comparators
cw_v06 V06 VSS 40f
cw_vccs vccs VSS 20f
cw_vdds vdds VSS 20f
cw_cmp_vcc cmp_vcc VSS 20f
cw_cmp_vdd cmp_vdd VSS 20f
cw_enbl ENBL VSS 30f
.ends needle_guard
