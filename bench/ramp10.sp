needle-guard 10 us VCC ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8
* largest time step of the transient, 50 ns for CI's time; a row may set it smaller (tmax)
.param tmax=50n
.csparam tmax={tmax}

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
vcc_source vcc_src 0 pwl(0 0 1u 0 11u {vdd})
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
save v(vcc_src) v(vcc) v(v12) v(enbl) v(rst_n)
tran 10n 51u 0 $&tmax uic
wrdata ramp10.txt v(vcc_src) v(vcc) v(v12) v(enbl) v(rst_n)
wrdata start_state.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
.endc

.end
