Bandgap loop gain, broken at the amplifier output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/bg_start.spice
.include ../netlist/tap_string.spice
.include ../netlist/enbl_cmp.spice
.include ../netlist/bor_cmp.spice
.include ../netlist/div_vcc.spice
.include ../netlist/div_vdd.spice

* supplies through their source impedance
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VCC 10
vcore_source CORE 0 {vcore}
rcore CORE VDD 10

* core, with the amplifier output split from OUT12
xpnp LV1 E2 0 bg_pnp
xres OUT12 LV1 LV3 LV2 E2 0 bg_res
xota LV2 LV1 AMP TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC 0 bg_ota
xstart VBP VBN TAIL LV2 LV3 ENDB HOLD XHOLD VCC 0 bg_start

* break: series voltage and shunt current injection (Middlebrook)
vinject OUT12 AMP dc 0 ac 1
iinject 0 AMP dc 0 ac 0

* monitor loads on the reference, as in needle_guard
xstring OUT12 V12 V10 V08 V06 V05 V04 0 tap_string
xenbl LV3 LV2 LOOP_OK VBP ENBL VCC 0 enbl_cmp
xdiv_vcc VCC VCCS 0 div_vcc
xdiv_vdd VDD VDDS 0 div_vdd
xcmp_vcc VCCS V06 VBP CMP_VCC VCC 0 bor_cmp
xcmp_vdd VDDS V06 VBP CMP_VDD VCC 0 bor_cmp

* pin loads outside the monitor
ctap12 V12 0 0.5p
ctap10 V10 0 0.5p
ctap08 V08 0 0.5p
ctap06 V06 0 0.5p
ctap05 V05 0 0.5p
ctap04 V04 0 0.5p

* wires and logic inputs between the blocks, as in needle_guard
cw_out12 OUT12 0 30f
cw_lv2 LV2 0 30f
cw_lv3 LV3 0 30f
cw_loop_ok LOOP_OK 0 20f
cw_vbp VBP 0 50f
cw_v06 V06 0 40f
cw_vccs VCCS 0 20f
cw_vdds VDDS 0 20f
cw_cmp_vcc CMP_VCC 0 40f
cw_cmp_vdd CMP_VDD 0 40f
cw_enbl ENBL 0 30f

* Start every node near regulation. The bias lines sit one threshold below VCC and the
* loop nodes at the middle of their range over temperature; the amplifier pulls them in.
.nodeset v(OUT12)=1.23 v(AMP)=1.23 v(LV1)=0.68 v(LV2)=0.68 v(LV3)=0.76 v(VBP)={vdd-1.2} v(VBN)=0.78 v(VBT)={vdd-1.0} v(LOOP_OK)={vdd} v(HOLD)=0 v(TAIL)=1.65

.control
* one thread a run: CI runs one ngspice a core
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
save v(OUT12) v(AMP) v(LV1) v(LV2) v(LOOP_OK) v(VCC) i(vinject)
op
let offset_mv = 1000*(v(LV1) - v(LV2))
let running = v(LOOP_OK) - 0.5*v(VCC)
let regulating = 0
if running > 0
  if abs(offset_mv) < 5
    let regulating = 1
  end
end
print v(OUT12) v(LV1) v(LV2) v(LOOP_OK) offset_mv
if regulating = 0
  echo "loop not at its regulating operating point, no stability figures"
else
  ac dec 20 10 100meg
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 10 100meg
  let tv = -ac1.v(AMP)/ac1.v(OUT12)
  let ti = (1 + ac2.i(vinject))/(-ac2.i(vinject))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let fc = -1
  let fc180 = -1
  meas ac fc when loop_db=0 fall=1
  meas ac fc180 when loop_phase=-180 fall=1
  if fc > 0
    meas ac phase_fc find loop_phase at=fc
    let pm_deg = 180 + phase_fc
    print fc pm_deg
  end
  if fc180 > 0
    meas ac db180 find loop_db at=fc180
    let gm_db = -db180
    print fc180 gm_db
  end
  meas ac dc_gain_db find loop_db at=10
end
.endc
.end
