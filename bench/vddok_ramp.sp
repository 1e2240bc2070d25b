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
* VDD falls from 30 us: VDD_OK is high by 14.0 (ff_hot) to 21.1 us (ss_cold sample 8; nominal and
* samples 1 to 8 of each corner), and the fall from 40 us gave the same trip to 0.01 mV at tt and
* ss_cold (0.1 us steps both)
vdd_source vdd_src 0 pwl(0 {vcore} 30u {vcore} {30u+(vcore-1.2)*100u} 1.2)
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

* step pacer, no part of the monitor: two 1 nF capacitors driven by a 0.7 us sine and cosine hold the
* truncation-error control to steps of 0.09 us on average, at most 0.1 us, while VDD_OK is low during the
* power-up (the steps the false solution of doc/failures.rst needs kept short), and let go once VDD_OK
* is high or at 27 us, whichever comes first; after that the largest step on the tran line governs
bpace_s ps 0 v=0.25*(1-tanh((v(vdd_ok)-0.5*v(vcc))/0.05))*(1-tanh((time-27u)/0.2u))*sin(2*pi*time/0.7u)
bpace_c pc 0 v=0.25*(1-tanh((v(vdd_ok)-0.5*v(vcc))/0.05))*(1-tanh((time-27u)/0.2u))*cos(2*pi*time/0.7u)
cpace_s ps 0 1n
cpace_c pc 0 1n

.control
* one thread a run: CI runs one ngspice a core
set num_threads=1
set wr_singlescale
set wr_vecnames
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
* VDD falls at 10 mV/us from 30 us
* the state in use before VCC rises: VDD up and VCC at 0 V, where the release's bias reset ties VBP to
* VCC and every VCC-domain node sits at 0 V (the operating point there, ramp10 at the three corners); the
* run starts there with uic and VDD at its source, and the measurement checks at the ramp's start that
* VDD is at its source and VBP has settled at VCC (bench/measure.py)
save v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
save v(vcc) v(vdd) v(vdd_ok)
* power-up at 0.1 us (the pacer above): at 0.2 us tt sample 2 fell into the false solution of
* doc/failures.rst (V12 at 4.3 V) in the CI run of commit 497cd1f, and at 0.1 us it did not.
* Largest step 0.25 us once VDD_OK is high, end at 82 us (VDD at 1.28 V, 100 mV under the row's lowest
* trip): against the deck of 0.1 us to 105 us, the trip moved by at most 1.42 mV (tt; limit 2.4 mV, 1% of
* the 0.24 V window) over the nominal and samples 1 to 8 of tt, ss_cold and ff_hot (tt 1.48117 to
* 1.48259 V, ss_cold 1.47515 to 1.47603 V, ff_hot 1.48186 to 1.48258 V, tt sample 2 1.48509 to 1.48553 V,
* every sample physical); 0.5 us moved ss_cold by 2.09 mV. Rows 1215 to 588 and Newton iterations 4869 to
* 2916 at tt (ramp10 at tt: 3720), CPU 25.6 to 15.5 s side by side
tran 10n 82u 0 0.25u uic
wrdata vddok_ramp.txt v(vcc) v(vdd) v(vdd_ok)
wrdata start_state.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
.endc

.end
