needle-guard VDD_OK delay on a VDD step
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
vcc_source vcc_src 0 pwl(0 0 1u 0 11u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n
* VDD at 10 mV/us from 30 us down to 1.3 V (the trip the step is timed against), back at 50 mV/us (no
* figure reads the way back; VDD_OK is high again by 86.1 us), and the step at 105 us, 15 us after
* VDD is back: against 40 us, 10 mV/us back and the step at 160 us, the delay and the trip were the same
* at tt, ss_cold and ff_hot (0.871, 1.065 and 0.772 us)
vdd_source vdd_src 0 pwl(0 {vcore} 30u {vcore} {30u+(vcore-1.3)*100u} 1.3 {30u+(vcore-1.3)*120u} {vcore} 105u {vcore} 105.5u 1.3)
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
* VDD at 10 mV/us down to 1.3 V and back, then a 1 V/us step at 105 us
* the state in use before VCC rises: VDD up and VCC at 0 V, where the release's bias reset ties VBP to
* VCC and every VCC-domain node sits at 0 V (the operating point there, ramp10 at the three corners); the
* run starts there with uic and VDD at its source, and the measurement checks at the ramp's start that
* VDD is at its source and VBP has settled at VCC (bench/measure.py)
save v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
save v(vcc) v(vdd) v(vdd_ok)
* largest step 0.1 us, end 10 us after the step: the delay is not converged at 0.1 us (ss_cold: 1.065 us,
* 1.093 us at 0.05 us, 1.069 us with Gear integration), and 0.25 us after the power-up moved it to 0.916 us,
* so the step stays; rows 1901 to 1313 and Newton iterations 6518 to 5410 at ss_cold
tran 10n 115u 0 0.1u uic
wrdata vddok_step.txt v(vcc) v(vdd) v(vdd_ok)
wrdata start_state.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
.endc

.end
