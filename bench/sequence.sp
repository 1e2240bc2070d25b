needle-guard mode sequence
* Cost before -> after the sine clock and the step pacer below (schedule, events and checks as
* before), one run each, CPU s / table rows / wrong states, ramp10 at tt timed beside:
*   tt       1421 s / 86058 / 0  ->  366 s / 12357 / 0   (ramp10 28.3 s before, 22.5 s after)
*   ss_cold  1189 s / 86718 / 2  ->  381 s / 13195 / 2   (side by side, ramp10 22.7 s: 52 -> 17 units)
*            the same two FAILs: vcc_off.release 10.80 -> 10.82 us, fast_off.release 10.33 -> 10.48 us
*            (the old deck with a 0.1 us largest step gives 10.84 and 10.48 us)
*   ff_hot   (0 in CI)           ->  314 s / 11264 / 0
* The rest is the monitor's own edges (trtol=1): about 10000 of the rows at every corner.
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
* times match SEQUENCE_RESTARTS and SEQUENCE_LEVELS in bench/measure.py
* power-up ramp 1 to 11 us
* VCC dip to 2.2 V, 75 to 105 us
* VCC off 133 to 153 us, ramp to 163 us
* VCC off 208 to 228 us with VDD at 1.45 V, ramp to 238 us
* fast switch-off at 290 us (6 V/us and more), ramp 310 to 320 us
* partly discharged restarts: 10 us ramps from 0.5, 1.0 and 1.5 V at 403, 498 and 593 us,
* 1 ms ramps from the same levels at 688, 1773 and 2858 us, each after 50 us at its level
vcc_source vcc_src 0 pwl(
+ 0 0 1u 0 11u {vdd}
+ 75u {vdd} 85u 2.2 95u 2.2 105u {vdd}
+ 130u {vdd} 133u 0 153u 0 163u {vdd}
+ 205u {vdd} 208u 0 228u 0 238u {vdd}
+ 290u {vdd} 290.5u 0 310u 0 320u {vdd}
+ 350u {vdd} 353u 0.5 403u 0.5 413u {vdd}
+ 445u {vdd} 448u 1.0 498u 1.0 508u {vdd}
+ 540u {vdd} 543u 1.5 593u 1.5 603u {vdd}
+ 635u {vdd} 638u 0.5 688u 0.5 1688u {vdd}
+ 1720u {vdd} 1723u 1.0 1773u 1.0 2773u {vdd}
+ 2805u {vdd} 2808u 1.5 2858u 1.5 3858u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n

* VDD dip to 1.3 V, 40 to 60 us; VDD at 1.45 V, 200 to 260 us
vdd_source vdd_src 0 pwl(
+ 0 {vcore} 40u {vcore} 45u 1.3 55u 1.3 60u {vcore}
+ 195u {vcore} 200u 1.45 260u 1.45 265u {vcore})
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

* reset logic on VDD: por_seq, co-simulated in Icarus behind its one-vector wrapper
* the sensor's controls come through 50 Ohm into 20 fF, as driven inputs do, with 0.2 us edges;
* logic levels are read at half the core rail's 1.8 V
* VCC_EN is low over the planned frame gaps (VCC off 130 to 153 us and 205 to 228 us, and the
* partly discharged restarts); the VCC dip at 75 us and the fast switch-off at 290 us are
* unplanned losses. FLAG_CLR pulses after each flag check clear the cause flags.
* times match SEQUENCE_FLAG_CHECKS in bench/measure.py
* the core clock is a 0-to-1.8 V sine read at 0.9 V, rising at 0.5 us + k 2 us (500 kHz, the
* edges of the old 5 ns pulse, whose four breakpoints a cycle cost 20 time points a microsecond);
* a sine sets no breakpoint, and the pacer below keeps every step under a quarter period. In the
* quiet spans (the 50 us holds at 0.5 and 1.0 V, and each 1 ms ramp from 16 us after its start
* to 16 us before its next fall) it runs at 50 kHz: there por_seq only counts the watchdog, which
* sees at most about 55 edges before a 1 ms ramp's release, against its 2000. Each span is whole
* cycles long, so the fast edges keep their times. Its node has no capacitance: no truncation error.
bclk clk 0 v = 0.9 - 0.9*cos(6.2831853*pwl(time, 0,0, 356u,178, 396u,180, 452u,208, 492u,210,
+ 642u,285, 682u,287, 704u,298, 1704u,348, 1728u,360, 1768u,362, 1788u,372, 2788u,422,
+ 2874u,465, 3874u,515, 3890u,523))
vcc_en_source vcc_en_src 0 pwl(
+ 0 0 0.5u 0 0.505u {vcore}
+ 128u {vcore} 128.2u 0 153u 0 153.2u {vcore}
+ 203u {vcore} 203.2u 0 228u 0 228.2u {vcore}
+ 348u {vcore} 348.2u 0 403u 0 403.2u {vcore}
+ 443u {vcore} 443.2u 0 498u 0 498.2u {vcore}
+ 538u {vcore} 538.2u 0 593u 0 593.2u {vcore}
+ 633u {vcore} 633.2u 0 688u 0 688.2u {vcore}
+ 1718u {vcore} 1718.2u 0 1773u 0 1773.2u {vcore}
+ 2803u {vcore} 2803.2u 0 2858u 0 2858.2u {vcore})
rvcc_en vcc_en_src vcc_en 50
cvcc_en vcc_en 0 20f
vclr_source clr_src 0 pwl(
+ 0 0 69u 0 69.2u {vcore} 71u {vcore} 71.2u 0
+ 122u 0 122.2u {vcore} 124u {vcore} 124.2u 0
+ 286u 0 286.2u {vcore} 288u {vcore} 288.2u 0
+ 346u 0 346.2u {vcore} 348u {vcore} 348.2u 0)
rclr clr_src flag_clr 50
cclr flag_clr 0 20f
.model to_logic adc_bridge(in_low=0.9 in_high=0.9)
.model to_level dac_bridge(out_low=0 out_high={vcore} out_undef=0.9 t_rise=0.2u t_fall=0.2u)
.model por_seq_vlog d_cosim simulation="ivlng" sim_args=["por_seq.vvp"]
alogic_in [flag_clr vcc_en enbl_1v8 vdd_ok_1v8 vcc_ok_1v8 rstn_1v8 vdd_por clk]
+ [d_flag_clr d_vcc_en d_enbl d_vdd_ok d_vcc_ok d_rstn d_por d_clk] to_logic
apor_seq [d_flag_clr d_vcc_en d_enbl d_vdd_ok d_vcc_ok d_rstn d_por d_clk]
+ [d_flag_ref d_flag_vdd d_flag_vcc d_wdog d_core_rst_n] por_seq_vlog
alogic_out [d_flag_ref d_flag_vdd d_flag_vcc d_wdog d_core_rst_n]
+ [flag_ref flag_vdd flag_vcc wdog core_rst_n] to_level
cl_flag_ref flag_ref 0 20f
cl_flag_vdd flag_vdd 0 20f
cl_flag_vcc flag_vcc 0 20f
cl_wdog wdog 0 20f
cl_core_rst_n core_rst_n 0 20f

* step pacer: pairs of 1 pF capacitors driven in quadrature by B sources (no breakpoints); while
* a pair's window is open, the truncation error of its charge holds every step near a twentieth
* of its period; elsewhere the step may grow to the largest step, 5 us. Window edges are smoothed
* (u^2 (3 - 2u)) so that they cut no extra steps.
* - coarse pair, 7.5 us: steps of 0.27 to 0.5 us (the old largest step) everywhere but the
*   clock's quiet spans less 5 us at each end. In the 1 ms ramps VCC moves 1.2 to 2.8 mV/us and
*   trtol=1 alone shrinks the step ahead of the start-up and of the comparators' trip near 2.43 V
*   (0.2 to 0.01 us through the start-up at ff_hot, tt and ss_cold in development copies of
*   ramp1ms with trtol=1 and a 5 us largest step).
* - fine pair, 3 us: steps up to 0.2 us from 7.5 to 21.5 us after each 10 us ramp starts, over
*   ENBL, ENBL_Q and the release (ENBL at +9.5 to +17.2 us, RST_N at +12.2 to +20.9 us at tt and
*   ss_cold). The release hangs on V12's settling through ENBL_Q's 2 us delay: with 0.3 to 0.5 us
*   steps there it moved by up to 0.3 us; with this pair it is within 0.03 us at ss_cold, and
*   0.09 us at tt, of a run of the old deck with a 0.1 us largest step.
* - clamp pair, 7.5 us: steps of 0.27 to 0.5 us while VCC's source is between 1.1 and 2.1 V, where
*   the VCC-absent clamp lets go (1.28 to 1.76 V) and the kick starts; in the 1 ms ramps trtol=1
*   alone let a 1.25 us step cross the clamp's edge at ss_cold and land on VBP 0.85 V above VCC
*   (restart from 1.5 V, development copy of this deck saving the core's nodes), after which the
*   core stayed at V12 = 1.34 V with LOOP_OK low to the end of the run.
.func pace_on(u) {u*u*(3-2*u)}
.func pace_clamp(v) {min(max((v-1.1)/0.1, 0), 1)*min(max((2.1-v)/0.1, 0), 1)}
.func pace_coarse(t) {pwl(t, 0,1, 356u,1, 361u,0, 391u,0, 396u,1, 452u,1, 457u,0, 487u,0, 492u,1,
+ 642u,1, 647u,0, 677u,0, 682u,1, 704u,1, 709u,0, 1699u,0, 1704u,1, 1728u,1, 1733u,0, 1763u,0,
+ 1768u,1, 1788u,1, 1793u,0, 2783u,0, 2788u,1, 2874u,1, 2879u,0, 3869u,0, 3874u,1, 1,1)}
.func pace_fine(t) {pwl(t, 0,0, 7.5u,0, 8.5u,1, 22.5u,1, 23.5u,0,
+ 159.5u,0, 160.5u,1, 174.5u,1, 175.5u,0, 316.5u,0, 317.5u,1, 331.5u,1, 332.5u,0,
+ 409.5u,0, 410.5u,1, 424.5u,1, 425.5u,0, 504.5u,0, 505.5u,1, 519.5u,1, 520.5u,0,
+ 599.5u,0, 600.5u,1, 614.5u,1, 615.5u,0, 1,0)}
bpace_a pace_a 0 v = pace_on(pace_coarse(time))*sin(6.2831853*time/7.5u)
cpace_a pace_a 0 1p
bpace_b pace_b 0 v = pace_on(pace_coarse(time))*cos(6.2831853*time/7.5u)
cpace_b pace_b 0 1p
bpace_c pace_c 0 v = pace_on(pace_fine(time))*sin(6.2831853*time/3u)
cpace_c pace_c 0 1p
bpace_d pace_d 0 v = pace_on(pace_fine(time))*cos(6.2831853*time/3u)
cpace_d pace_d 0 1p
bpace_e pace_e 0 v = pace_on(pace_clamp(v(vcc_src)))*sin(6.2831853*time/7.5u)
cpace_e pace_e 0 1p
bpace_f pace_f 0 v = pace_on(pace_clamp(v(vcc_src)))*cos(6.2831853*time/7.5u)
cpace_f pace_f 0 1p

* a tight truncation-error control keeps ngspice's Newton steps out of res_xhigh_po's negative-resistance
* branch (hundreds of volts across a strip) at the start-up's fast edges (false solutions at ss_cold);
* ngspice sets trtol=1 itself in a deck with XSPICE 'A' devices (the bridges and d_cosim here): without
* this line, or with trtol=50, the first 30 us take the same time points
.option trtol=1
* 1 TOhm from every node to VSS (1 pA/V, far under any current the checks read): in ss_cold sample 23
* of the restart bench the solver stalled for over 30 minutes at 107 us, as LOOP_OK came up after the
* restart from 0.5 V, with steps cut again and again, and finished in 34 s with it (doc/failures.rst)
.option rshunt=1e12

.control
set num_threads=1
* por_seq and its wrapper, compiled for Icarus into this run's folder (the wrapper first: it sets the time scale)
shell iverilog -g2012 -o por_seq.vvp $ROOT/rtl/por_seq_cosim.sv $ROOT/rtl/por_seq.sv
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
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8) v(vdd_por) v(vcc_en) v(flag_clr)
+ v(core_rst_n) v(wdog) v(flag_vcc) v(flag_vdd) v(flag_ref)
* the pacer above holds the old 0.5 us largest step outside the clock's quiet spans, where the step
* may grow to 5 us
tran 10n 3890u 0 5u uic
wrdata sequence.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(v12) v(v10) v(v08) v(v06) v(v05) v(v04)
+ v(enbl) v(vcc_ok) v(vdd_ok) v(rst_n) v(rstn_1v8) v(vdd_por) v(vcc_en) v(flag_clr)
+ v(core_rst_n) v(wdog) v(flag_vcc) v(flag_vdd) v(flag_ref)
wrdata start_state.txt v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)
.endc

.end
