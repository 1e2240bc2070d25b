needle-guard VDD_OK on a falling VDD ramp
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
vdd_source vdd_src 0 pwl(0 {vcore} 40u {vcore} {40u+(vcore-1.2)*100u} 1.2)
rdd vdd_src vdd 10
cdd vdd 0 1n
* the core rail is up when the run starts (uic below)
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
* VDD falls at 10 mV/us from 40 us
save v(vcc) v(vdd) v(vdd_ok)
* every node starts discharged, as VCC at 0 V means; an operating point there can
* converge to a false state through the kit's poly resistor model
* largest step 0.1 us: 0.2 us moved the trip level by at most 0.06% at tt, ss_cold and ff_hot, but at 0.2 us
* tt sample 2 fell into the false solution of doc/failures.rst (V12 at 4.3 V) in the CI run of commit
* 497cd1f, and at 0.1 us it did not
tran 10n 105u 0 0.1u uic
wrdata vddok_ramp.txt v(vcc) v(vdd) v(vdd_ok)
.endc

.end
