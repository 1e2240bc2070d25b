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
* power-up ramp 1 to 11 us, then 10 us ramps from 0.5, 1.0 and 1.5 V at 93, 188 and 283 us,
* each after 50 us at its level
vcc_source vcc_src 0 pwl(
+ 0 0 1u 0 11u {vdd}
+ 40u {vdd} 43u 0.5 93u 0.5 103u {vdd}
+ 135u {vdd} 138u 1.0 188u 1.0 198u {vdd}
+ 230u {vdd} 233u 1.5 283u 1.5 293u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n

vdd_source vdd_src 0 {vcore}
rdd vdd_src vdd 10
cdd vdd 0 1n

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
save v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(v12) v(v10) v(v08) v(v06) v(v05) v(v04)
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8)
* every node starts discharged, as VCC at 0 V means; an operating point there can
* converge to a false state through the kit's poly resistor model
tran 10n 325u 0 0.5u uic
wrdata restart.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(v12) v(v10) v(v08) v(v06) v(v05) v(v04)
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8)
.endc

.end
