needle-guard restarts from a partly discharged VCC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/needle_guard.spice
.include ../netlist/bg_core.spice
.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/bg_start.spice
.include ../netlist/tap_string.spice
.include ../netlist/div_vcc.spice
.include ../netlist/div_vdd.spice
.include ../netlist/enbl_cmp.spice
.include ../netlist/bor_cmp.spice
.include ../netlist/release.spice
.include ../netlist/dshift.spice
.include ../netlist/vdd_por.spice


* supplies through 10 Ohm, 1 nF on each pin
* times match RESTART_RESTARTS and RESTART_LEVELS in bench/measure.py
* power-up ramp 1 to 11 us, then 10 us ramps from 0.5, 1.0 and 1.5 V at 86, 171 and 256 us,
* each after a 3 us fall and 50 us at its level
* each stay at VCC ends 22 us after its ramp: the checks want every flag high for the last 5 us,
* from 17 us after the ramp, and the latest release seen is 12.9 us after it (ss_cold sample 12).
* Against the stays of 29 and 32 us before (the same deck otherwise): tt nominal 3606 -> 3433 rows,
* 0 errors, latest release 6.920 us both; all 30 ss_cold samples the same count and the same FAIL
* lines (sample 12: 14, their times 27 or 37 us earlier; 3, 8, 10, 11, 13, 18, 21, 27: 1 or 2),
* 112141 -> 110285 rows; each restart's release moved by -0.38 to +0.32 us (mean under 0.04 us),
* the power-up's not at all
vcc_source vcc_src 0 pwl(
+ 0 0 1u 0 11u {vdd}
+ 33u {vdd} 36u 0.5 86u 0.5 96u {vdd}
+ 118u {vdd} 121u 1.0 171u 1.0 181u {vdd}
+ 203u {vdd} 206u 1.5 256u 1.5 266u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n

vdd_source vdd_src 0 {vcore}
rdd vdd_src vdd 10
cdd vdd 0 1n
* VDD is up when the run starts
.ic v(vdd)={vcore}

xdut vcc vdd 0 v12 v10 v08 v06 v05 v04 enbl vcc_ok vdd_ok rst_n rstn_1v8
+ enbl_1v8 vcc_ok_1v8 vdd_ok_1v8 vdd_por needle_guard

* tap and logic loads
ct12 v12 0 0.5p
ct10 v10 0 0.5p
ct08 v08 0 0.5p
ct06 v06 0 0.5p
ct05 v05 0 0.5p
ct04 v04 0 0.5p
cl_enbl enbl 0 20f
cl_vcc_ok vcc_ok 0 20f
cl_vdd_ok vdd_ok 0 20f
cl_rst_n rst_n 0 20f
cl_rstn_1v8 rstn_1v8 0 20f
cl_enbl_1v8 enbl_1v8 0 20f
cl_vcc_ok_1v8 vcc_ok_1v8 0 20f
cl_vdd_ok_1v8 vdd_ok_1v8 0 20f
cl_vdd_por vdd_por 0 20f

* a tight truncation-error control keeps ngspice's Newton steps out of res_xhigh_po's negative-resistance
* branch (hundreds of volts across a strip) at the start-up's fast edges (false solutions at ss_cold)
* Still needed: without it, 30 ss_cold samples of a development copy (earlier timing, 325 us) took
* 1320 s of CPU against 3868 s, but sample 8 fell into the false solution at 203 us (taps at -1.03 V,
* VCC 32 mV above its source, 21 wrong states against 1), and samples 3, 11, 18, 21 and 29 changed
* their FAIL lines (releases moving across the 10 us deadline); trtol=2 and trtol=3 gave sample 8
* two wrong states against one
.option trtol=1
* 1 TOhm from every node to VSS (1 pA/V, far under any current the checks read): in ss_cold sample 23
* of the restart bench the solver stalled for over 30 minutes at 107 us, as LOOP_OK came up after the
* restart from 0.5 V, with steps cut again and again, and finished in 34 s with it (doc/failures.rst)
.option rshunt=1e12

.control
* one thread a run: CI runs one ngspice a core
set num_threads=1
set wr_singlescale
set wr_vecnames
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
* the state in use before VCC rises: VDD up and VCC at 0 V, where the release's bias reset ties VBP to
* VCC and every VCC-domain node sits at 0 V (the operating point there, ramp10 at the three corners); the
* run starts there with uic and VDD at its source, and the measurement checks at the ramp's start that
* VDD is at its source and VBP has settled at VCC (bench/measure.py)
save v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
save v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(v12) v(v10) v(v08) v(v06) v(v05) v(v04)
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8)
tran 10n 288u 0 0.5u uic
wrdata restart.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(v12) v(v10) v(v08) v(v06) v(v05) v(v04)
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8)
wrdata start_state.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
.endc

.end
