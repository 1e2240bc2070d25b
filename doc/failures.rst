Design failures
===============

Each failure met while designing, with its cause, its fix and the run that showed it. Runs named
``ramp``, ``loop`` and so on are development decks of the block at the corner given, run by hand
with the kit's plain corner sections unless a signoff bench is named.

Bandgap core
------------

Bias five times too high, kick never released
   Symptom: the PTAT bias line settled at five times its design current and the kick stayed on
   (10 us ramp, tt). Cause: the kick's pull-up (two L = 20 PMOS, about 0.9 uA) was stronger than the
   0.25 uA sense copy, so the kick loop held the bias at the pull-up's current. Fix: an L = 160
   pull-up (0.19 uA) against a sense copy four times larger.

OUT12 stuck at 1.157 V with the assist on
   Symptom: the loop never regulated (10 us ramp, tt). Cause: the second stage's PTAT load, sized
   from the unit ratio, gave 7 uA instead of about 10 uA, less than the core, the string and the
   stage's own share; the LV2 pull-down then stayed on. Fix: load sized from the simulated operating
   point.

OUT12 overshoot to 2.2 to 2.7 V at start
   Symptom: OUT12 overshot far above its final value (10 us ramp, tt). Cause: the kick sensed VBN,
   which lags VBP, so VBP was pulled far past its running level. Fix: a sense of its own (half a
   unit PMOS from VBP into a small NMOS diode), smaller bias NMOS and an L = 20 kick.

Bias and tail starved during the ramp
   Symptom: the OTA tail was missing while VCC rose (10 us ramp, tt). Cause: the PMOS gate
   capacitance on VBP and VBT follows VCC up the ramp and 0.25 uA needs microseconds to pull it down.
   Fix: a kick on VBT as well, and smaller PMOS gate areas.

Undershoot into the dead zone below V_BE
   Symptom: after LOOP_OK, OUT12 fell to 0.65 V and took more than 3 us to recover (10 us ramp, tt).
   Cause: the first-stage output ran up to the tail and the second stage dragged OUT12 below V_BE,
   where LV1 and LV2 carry almost no error. Fix: a current limiter biased from VBN in the second
   stage's source.

Phase margin 43 degrees, gain margin 7 dB
   Symptom: loop margins below their limits (loop, tt, Cc = 0.2 pF). Cause: poles at 0.3 to 1 MHz from
   the LV2 node and the distributed poly capacitance of R21. Fix: Cc = 0.4 pF.

LOOP_OK chatter and assist deadlock
   Symptom: LOOP_OK toggled and the assist never released (10 us ramp, ss_cold). Cause: the second
   stage's share sat at the LOOP_OK threshold, and switching the tail boost moved the first-stage
   output. Fix: hysteresis on the sense, pull-downs cut to 25 nA, second-stage share raised to 3 uA.

Input pair out of headroom at ff_hot
   Symptom: V12 ended at 1.2875 V, 7.3% high (10 us ramp, ff_hot). Cause: at 125 C V_BE falls to
   0.53 V; the tail node sits at 1.33 V while the stacked strong-inversion NMOS mirror needs 1.23 to
   1.25 V, so the pair is in triode and the offset is about -4 mV. Fix: a weak-inversion mirror with
   250 kOhm source degeneration, which puts the mirror node 0.25 V under the tail at ff_hot; V12 is
   then 1.1984 V (``signoff sim ... ramp10 --corner ff_hot``).

Systematic offset after the mirror change
   Symptom: V12 at 1.1914 V at tt and 1.1824 V at ff_hot (operating point of the core). Cause: the
   second stage held X 0.18 to 0.25 V under the mirror's diode node, and the first stage gains only
   about 280. Fix: a W = 3, L = 2 second stage, so that X sits at the diode node's level; the offset
   is then under 0.1 mV.

Second stage starved at ss_cold
   Symptom: 0.49 uA in the second stage and a gain margin of 7.1 dB (loop, ss_cold). Cause: a
   W = 5.4, L = 2 load does not track the W = 2, L = 8 bias unit (10.0, 10.9 and 12.5 units at
   ss_cold, tt and ff_hot). Fix: the load is 44 repeated bias units.

Loop bench found no regulating operating point at ff_hot
   Symptom: DC loop gain of -20 dB and no crossover (loop, ff_hot). Cause: the operating point
   settled in a non-regulating state. Fix: node sets at mid-range values, including the tail bias,
   and figures printed only when LOOP_OK is high and LV1 and LV2 agree within 5 mV.

OTA offset fixture gave no figure at ss_cold
   Symptom: no vos_mv at ss_cold and -60 mV at ff_hot (ota_offset). Cause: the fixture held the input
   common mode at the tt value of 0.705 V. Fix: the fixture's amplifier regulates a core of its own,
   so the common mode follows V_BE.

ENBL rises while the tap is far from final
   Symptom: at ENBL's rising edge the tap was 8.9% off at tt, 13.2% at ss_cold and 26.8% at ff_hot
   (ramp10). Cause: with the degenerated mirror, the tail kick and the assist's boost lift the
   mirror's diode node to the tail, and its 2 pF drains through 250 kOhm in about 0.5 us; the second
   stage stays off while OUT12 rides to its ceiling after LOOP_OK has already risen. Open.

LOOP_OK high with no bias
   Symptom: LOOP_OK followed VCC from 1.16 V until the kick at about 2.3 V (10 us ramp, tt). Cause:
   without bias the sense node floats at about 0.4 VCC and HOLD stays low, so the NOR reads both
   inputs low. Fix: LOOP_OK's output stage pulls up only through two bias units.

Ramp without the tail kick
   Symptom: tap peak of 1.529 V, then an undershoot of OUT12 to 1.07 V (10 us ramp, tt, kick removed
   as a trial). Cause: the input pair's n-wells sit on the tail node and need the kick to charge in
   time. The kick was kept.

Upper-share sense on the second stage
   Symptom: the sense never tripped at ff_hot and the tap error at ENBL stayed at 24.7% (10 us ramp,
   ff_hot, trial). Cause: a W = 0.42, L = 8 copy of the second stage against one bias unit is too weak
   while X tops out at the tail voltage. Not kept.

Start-up exit: what lifts the mirror's diode node
   Symptom: the tap still rides to 1.50 V at tt after LOOP_OK, and ENBL rises with the tap 30% off at
   ff_hot (development ramp10 deck with device currents, tt and ff_hot). Cause, from the device
   currents: at tt the tail kick, not the boost, lifts XD (about 8 uA in the kicked tail at 9.8 us,
   XD at 1.8 V with 2.5 uA in the mirror diode against 0.6 uA running), and after the kick the charge
   of the pair's wells on TAIL (several pF) keeps draining into XD. At ff_hot the tail plus the boost
   (about 5.7 uA) is more than the degenerated mirror carries under TAIL (about 2.4 uA a side), so XD
   and X sit at TAIL and the second stage sinks at its limiter, whose current (4.9 uA) is below the
   running stage current (5.4 uA). Tried and not kept: relief sinks sized from a copy of the tail
   current (starved the mirror), kick and boost gated by a sense of XD (XD still reached 1.6 V), X
   held low until the mirror runs (deadlock with OUT12 at its ceiling), an upper bound on LOOP_OK
   without relief (latch with OUT12 at 1.07 V at ff_hot), an upper-bound sense referred to VSS
   (chatter at ff_hot), and a weaker tail kick (ss_cold release 14.9 us). Open: the next attempt
   should compare X with XD for LOOP_OK's upper bound and keep the tail's charge out of XD.

Late release after a restart from 1.0 V at ss_cold
   Symptom: RST_N released 12.94 us after VCC crossed 2.7 V on the 10 us ramp that starts from
   VCC held at 1.0 V (sequence, ss_cold, 498 us; the same ramp from 0 V releases after 5.5 us).
   Cause, from a development deck of that restart with the core's nodes saved: at 1.0 V and -40 C
   the bias line sits with VBP at 0 V and weak current, so the bias sense reads current and the kick
   never fires; without the tail kick OUT12 comes up about 1 us later, the core rings from 1.07 to
   1.29 V, and LOOP_OK and ENBL toggle four times, each restarting ENBL_Q's 2 us delay. Open then.

   Later, with the revised start-up (development restart deck at ss_cold, nominal, core nodes saved,
   bg_ota with its pair's wells at VCC, since undone):
   at VCC = 1.0 V the fast drop leaves VBP near 0 V, so the bias line keeps a weak current, the bias
   sense reads it as present and fires only at VCC = 2.1 V, 4 us into the ramp; the loop then closes
   late and LOOP_OK toggles once more as enbl_cmp's boost kicks LV2 (below). Fix: while the VCC-absent
   clamp CLR is high (VCC under 1.3 to 1.8 V), a weak NMOS follower from VDD lifts VBP to about one
   threshold under VDD, so the bias line is empty when VCC rises and the ramp gets the cold start's
   kick (release block). Development copies of the CI decks of commit 24eeb70 with the release of
   commit 497cd1f:
   the restart at ss_cold, nominal, released 9.69 us after the crossing with no wrong state (13 wrong
   states without the follower, below), ss_cold sample 3 10.27 us (13.48 us), tt sample 12 8.62 us
   (8.57 us); the cost is on the cold start, ramp10 overshoot 8.8, 12.9 and 9.1% at tt, ss_cold and
   ff_hot (6.8, 11.2 and 9.0% without it). A 1/1 follower held the bias off until CLR let go: restart
   at ss_cold 9.80 us but ramp10 overshoot 12.7% at tt and 16.3% at ss_cold; not kept. In the CI run
   of commit b8c58b3 every restart from 1.0 and 1.5 V released in time in 29 of 30 ss_cold samples
   (sample 12 is the starved one); the late releases left are cold starts (restart_mismatch,
   function in signoff/pending).

Tap falls with VCC in one ff_hot sample
   Symptom: start-up time of 147 us on the 1 ms ramp at ff_hot sample 17 (full signoff run); the tap
   falls from 1.215 V at VCC = 1.8 V to 1.171 V at 3.6 V. Cause, from the same sample rerun with the
   core's nodes saved: LV2 - LV1 moves from 0 to -4 mV as VCC rises, while the OTA's internal nodes X
   and XD rise by 0.13 and 0.15 V. Likely, not yet shown by a run: the second stage's PMOS load
   current grows with its drain voltage and the first stage's gain at ff_hot is too low to hold
   the input. Open then.

   Later cause, from ff_hot sample 25 of the CI run of commit 24eeb70 (startup 193 us, line 4.9%),
   rerun on the drawn core with the OTA's nodes saved (development copy of its ramp1ms deck with
   signoff's simulator settings): TAIL sat at 1.34 V and the mirror's XD rose from 1.14 to 1.26 V as
   VCC went from 2.0 to 3.6 V, since the bias current grows with VCC (VCC - VBP rose 11 mV, about 25%
   in weak inversion, and the mirror's drop across its degeneration rose 29%); the pair's XD side
   was left with 0.09 V across it, out of saturation, and LV2 - LV1 drifted by -5 mV.

   - Attempt 1, not kept: the pair's wells at VCC instead of TAIL. The body effect lifted TAIL 0.34 to
     0.57 V above XD and ramp1ms at ff_hot with 30 samples gave startup 0 us and line_2v7_mismatch at
     most 0.14%, but the wells' gate capacitance then couples VCC into LV1 and LV2: the glitch figure
     rose from 87 to 138 mV at ff_hot (signoff sim of glitch), and on the 10 us ramp from VCC held at
     1.5 V at ff_hot the tap dipped 9%, V06 with it, so VCC_OK rose at VCC = 2.37 V (restart, ff_hot
     sample 1, development run).
   - Attempt 2, not kept: the mirror's degeneration cut from 250 to 150 kOhm (XD about 90 mV lower),
     with the second stage, its hold replica and the LOOP_OK sense widened (W 3 to 6, 0.75 to 1.5) so
     that X follows XD down. In sample 25 (development copy of its ramp1ms deck, the earlier
     extraction with these sizes typed in) XD sat 0.27 V under TAIL at 3.6 V and the tap moved 0.12%
     from 2.7 to 3.6 V, but ramp10 on the drawn and extracted amplifier (signoff sim, nominal corners)
     overshot 12.3, 11.2 and 13.3% at tt, ss_cold and ff_hot, and the ENBL error at tt was 11.4%.
   - Attempt 3, not kept: the pair's fingers from W/L 50/8 to 25/16, the same area, which lifts the
     pair's VSG by about n VT ln 4. ramp1ms at ff_hot with 30 samples on the drawn amplifier (signoff
     sim): startup 0 us in every sample, line_2v7_mismatch at most 0.43%. Its costs, from signoff sim
     runs at the nominal corners: ramp10 overshoot 8.6, 12.0 and 9.2% at tt, ss_cold and ff_hot (6.9,
     11.4 and 9.4% before), ramp10_release at ss_cold 9.24 us (8.0 before), and the ota_offset sigma
     over 30 tt samples 0.59 mV (0.51 before), the pair now nearer moderate inversion. The CI run of
     commit b88ecf3 then met startup and line_2v7_mismatch in every sample, but ss_cold sample 24 gave
     no value in vddok_fall_mismatch, enbl_overdrive, rstn_runt_mismatch, enbl_ramp1ms_mismatch and
     bg_ota's offset row: as in sample 12 before, the bias generator's mismatch leaves the second stage
     too little current, and with the new fingers it now does so in a sample whose VDD_OK and ENBL
     rows it also stops. The run took 35 minutes (restart 6,514 CPU seconds against 5,238). Undone.

   FC2 stays open with these three attempts: the headroom of the pair's XD side at ff_hot needs a
   bias current that does not grow with VCC, or a second stage and hold retuned to a smaller mirror
   drop.

Revised start-up, development runs on ramp10
   The runs below used a development ramp10 deck with the core's nodes and device currents saved,
   at tt unless named. Peaks are OUT12's overshoot over its final value.

   - Tail kick removed and the VBP kick cut to two weak devices in series: the bias came up 1.5 us
     after VCC topped out, and with no current in the tail the pair stayed off until TAIL had
     charged the wells of the pair (about 3 pF, 2 us at the running tail current). X floated up
     with OUT12 through Cc, so LOOP_OK rose with no loop; when the pair finally conducted, the tap
     fell 10% after ENBL. Cause: a tail with no kick charges TAIL slowly and LOOP_OK reads a
     floating X. Fix: a tail pre-charge that stops once the pair conducts, and LOOP_OK qualified
     by the hold below.
   - X held by a follower above a replica of the second stage, its source on XS: the replica and a
     full-size LOOP_OK copy took the limiter's current, XS rose to 1 V and the second stage could
     not sink; peak 11%. Fix: the replica gets its own limiter, and both limiters are bypassed
     while the hold is on.
   - Kick moved from VBP to VBN: VBP carries about 4 pF of mirror gates and the degenerated
     K = 8 devices pull only 0.3 uA from it, so VBP lagged VCC by 0.5 V for 4 us and the hold's
     sense never fired; the tap collapsed to 0.03 V (17% peak afterwards). Fix: the kick stays on
     VBP (one W 0.42 / L 20 device), ended by the bias sense at half the running current.
   - Hold released by a wide XD sense (W/L 80 times the mirror's): it tripped with XD at 0.82 V
     against 1.07 V running, the mirror sank too little and X jumped, a 10.6% dip. A mirror-sized
     sense against half a bias unit trips at 0.92 V (5.3% peak); against two units, later, but the
     ENBL comparator's boost ending on LOOP_OK then pulled LV2 down 70 mV through its input gates
     (8% peak). Kept: the half-unit sense.
   - XD tied to the replica too: the XD sense saw its running level at once and released the hold
     immediately (18% peak). Not kept.
   - The tail pre-charge ended by a small fifth device of the pair read through an inverter: the
     fifth device's drain cannot rise above TAIL, the inverter sat half on at ff_hot, the pre-charge
     stayed on and jammed the pair in triode with OUT12 at 1.10 V for good. Fix: the drain is read
     by an NMOS against half a bias unit.

   Result (ramp10 with the signoff measurement, schematic): overshoot 4.3% at tt; ENBL rises once
   and RST_N once with no runt at tt; enbl_ramp10 6.2% tt, 4.1% ss_cold, 16.4% ff_hot (29.5% in
   the first cut). At ff_hot the ENBL threshold of 0.81 of the regulated drop lets ENBL rise while
   the tap recovers from the hold's release (FC5, open).

False solution after a start-up at ss_cold
   Symptom: the vccok bench at ss_cold gave no figure (full signoff run of commit ff749ac): VCC sat at
   2.73 V against a 2.70 V source and the flags never rose; mismatch samples of restart and ramp1ms
   at ss_cold ended with V12 at 73, 157 and -1039 V. Cause, from a development copy of each deck
   writing every node: the first node out of -0.5 V to VCC + 0.5 V was the inner node MD of the
   self-cascoded mirror units of enbl_cmp (3.4 V with VCC at 2.6 V, both devices off while XD rose);
   with that mended, the false solution itself starts in one time step of 0.29 us at the tail
   pre-charge's edge, in which XZ, the node between the nulling resistor xrz and Cc, goes to
   -1347 V: above about 390 V across a strip the voltage coefficient of res_xhigh_po's model makes
   its body resistance negative, and ngspice stays on that branch. Fix: plain 4/20 units in
   enbl_cmp, and ``.option trtol=1`` in the restart, sequence and vccok decks, which keeps the steps
   short at the start-up's edges; the same ss_cold samples then give physical waveforms in every
   node. The option costs two to three times the simulation time of those decks. ramp1ms, rerun
   without it on the mended enbl_cmp (60 samples at ss_cold and ff_hot), gave a value in every
   sample, so it runs without the option. Still seen with it: NORM and NORM2, the inner nodes of LOOP_OK's three-input NOR,
   fall to -1 to -2 V when VCC drops at 0.7 V/us (p+ nodes between off PMOS, pulled by their gates);
   they recover when VCC returns and decide nothing, and are not mended.

   Seen again with the option: the restart deck at ss_cold without mismatch (a case CI does not run,
   since the restart row is a mismatch row), on the CI decks of commit 24eeb70 with the release's
   clamp of 1.3 to 1.8 V, ended with the taps at 4.16 V and VCC at 2.7 V after the restart from 1.5 V;
   with the bias reset that followed it gave a physical run. Not traced further.

Boost and LOOP_OK in a limit cycle after a restart
   Symptom: after the restart from 1.5 V at ss_cold, sample 3, LOOP_OK and ENBL toggled every 2 us
   for more than 15 us (development restart deck, every node saved). Cause: the tail boost
   followed LOOP_OK, and switching it moved X across LOOP_OK's thresholds. Fix: the boost end is a
   latch set by LOOP_OK and cleared only while HOLD or XHOLD is high (bg_ota, ENDB). Tried and not
   kept: a 0.3 pF filter on LOOP_OK, which delayed ENBL and the release by 1 to 10 us.

VCC_OK late on a fast VCC drop at ss_cold
   Symptom: RST_N, VCC_OK and VDD_OK still high 1.1 us after VCC fell under 2.4 V at 0.73 V/us
   (restart, ss_cold, 28 of 30 samples). Cause: VCCS lagged VCC/4 by about 0.5 us, the divider's
   0.62 MOhm against about 1 pF of comparator gates and strips; doubling the comparator's tail
   changed nothing. Fix: a 13 x 13 um MIM speed-up capacitor across the divider's upper units
   (div_vcc); the flags now fall 0.5 us after the crossing.

Start-up slower on the drawn amplifier
   Symptom: with bg_ota drawn and extracted (3.3 pF of wiring), ramp10 at ss_cold settled 10.9 us and
   released 10.7 us after VCC crossed 2.7 V, against 8.0 and 7.9 us on the schematic (full signoff
   run of commit ba0d3c8, and a development ramp10 deck with every node saved). Cause: the kick fired only as VCC topped out (the bias sense's pull-up, eight 0.42/20 PMOS in series, lifts
   K slowly at -40 C), TAIL then charged the pair's wells in 3 us and XD the mirror's gates in
   2.5 us. Fix: four pull-up devices in series against six sense copies (the same fire level, half
   the running bias), and sixteen pre-charge units on TAIL: release 8.0 us at ss_cold, 6.2 us at tt.
   Tried and not kept: a W/L-preserving enlargement of the bias generator's NMOS diode (to cut the
   bias mismatch that starved one ss_cold sample) slowed the release at ss_cold to 20 us; two
   units of pre-charge into XD during the hold raised the overshoot to 13.9% at tt; a slow fall of
   XHOLD raised it to 12.5% at ff_hot.

Overshoot above 5% after the hold lets go of X
   Symptom: V12 overshoots 8.1% (tt), 11.6% (ss_cold) and 10.3% (ff_hot) on ramp10 with the drawn
   core (signoff sim, ramp10, each corner). Cause, from the development deck: while X is held, the
   mirror is charged only to about 60 mV under its running level when the sense releases the hold;
   the mirror then sinks too little, X rises, OUT12 dips 5 to 8%, and the loop's slow large-signal
   recovery (1.2 uA of tail, about 7 pF on LV2 with the ENBL comparator's gates) overshoots by the
   same amount. Open; three attempts are recorded above and under Revised start-up.

ENBL comparator's tail boost kicks LV2 when LOOP_OK moves
   Symptom: after the restart from VCC held at 1.0 V at ss_cold the release came 16 us after the
   crossing: LOOP_OK rose, fell 4 us later and rose again, and ENBL with it (development restart deck,
   nominal ss_cold, bg_ota with its pair's wells at VCC, core nodes saved). Cause, from the same run:
   each LOOP_OK edge switches enbl_cmp's tail boost (3 to 15 uA through a 1/8 PMOS), TAIL moves by
   about 0.1 V and the pair's gate-to-well capacitance (an estimated 2 pF a side) moves LV2 by 50 mV, so the
   tap jumps 5%, X leaves LOOP_OK's window and the boost switches again. On ramp10 at ss_cold the
   boost's end at LOOP_OK dips the tap from 1.249 to 1.181 V. Two attempts, neither kept (development
   copies of the signoff decks, ramp10 at the nominal corners and the restart at ss_cold, nominal and
   sample 3):

   - A boost of four bias units (1 uA) in place of the 1/8 PMOS, on bg_ota with its pair's wells at
     VCC (since undone): overshoot 2.6% at ff_hot (6.3%
     before) but the release at ss_cold went from 7.2 to 15.0 us and at tt from 5.7 to 9.4 us, the
     pair's wells charging too slowly.
   - The boost also ended once a small fifth device of the pair conducts (read by an NMOS diode and
     eight copies against half a bias unit), so that it ends while the core is still held: on bg_ota
     with its pair at 25/16 (since undone) overshoot 1.3% at ff_hot, 7.4% at tt and 10.2% at ss_cold (9.2, 8.6 and 12.0%
     before), but the ENBL error rose to 6.9% at tt and the restart from 1.0 V at ss_cold released
     16.3 and 19.9 us after the crossing (12.0 and 14.7 us before).

   Open; the ss_cold overshoot comes mostly from the bias generator, whose current stays above its
   running value for several microseconds after the kick while X is held (VCC - VBP 1.32 V against
   1.30 V final on ramp10 at ss_cold), so the held second stage passes the excess into the core.

Time steps of the whole-monitor decks
   Each long deck was run at tt with its largest time step and with half of it (development copies,
   one run each, drawn core): restart (0.5 us against 0.25 us) moved its latest release from 6.092 to
   6.134 us (0.7%); ramp1ms (0.5 us against 0.25 us) moved the ENBL error from 3.744 to 3.741% and
   the line figure from 0.0247 to 0.0246%, the overshoot not at all. ramp10 (50 ns against 25 ns)
   moved the ENBL error from 3.843 to 4.060% (5.6%) and the overshoot from 8.07 to 8.28% (2.6%),
   so its step does not meet the 1% rule; it stays at 50 ns for CI time and is listed as open.

   Later checks (development copies of the CI decks of commit 24eeb70 with signoff's simulator
   settings, nominal tt, ss_cold and ff_hot unless named): vddok_ramp at 0.2 us against 0.1 us moved
   the trip level by at most 0.06%, so it now runs at 0.2 us; enbl_od at 0.4 us against 0.2 us moved the
   overdrive by at most 0.33% (first sample of each corner), so it now runs at 0.4 us; ramp1ms at 1 us
   against 0.5 us moved the ENBL error from 0.04 to 0.61% at ff_hot, so it stays at 0.5 us. The restart
   deck without ``.option trtol=1`` ran in 20 s instead of 65 s, but against 0.25 us its latest
   release moved 4.8% at tt, and in one of 195 development runs without the option (ss_cold sample
   18, bg_ota with its wells at VCC, since undone) V12 went to -177 V at 203 us, the false solution
   of FC3; the option stays in the restart, sequence and vccok decks. vddok_ramp at 0.2 us then
   fell into the same false solution in tt sample 2 of the CI run of commit 497cd1f (V12 at 4.3 V,
   VDD_OK never high); that sample at 0.1 us, or at 0.2 us without the release's new bias reset,
   gave a physical run, so the deck is back at 0.1 us.

CI over its time on a slower machine
   Symptom: a clean-clone CI run of commit 692c18b on another 8-core machine ended SIGNOFF FAIL after
   4,570 s: the sequence at tt ran past signoff's 30-minute time-out, so function_tt had no value. One
   ramp10 run at tt took 37 s there against about 15 s on the machine of the earlier CI runs; counted
   in ramp10 runs at tt, CI's simulation was about 950 of them (restart 392, ramp1ms 148, the
   sequence more than 141, vddok_ramp 91, ramp10 86, enbl_od 37), against the 300 that a 2-core
   machine allows. On this machine, one run each at tt of the decks of commit 692c18b (eight at a
   time, 2026-12-26): ramp10 28 s, restart 120 s, ramp1ms 49 s, vddok_ramp 32 s, the sequence 1421 s.
   Cause: the sequence's 500 kHz core clock is an analog pulse source whose 5 ns edges, under
   ``trtol=1``, cost about 20 time points each, 80% of its 86,058 rows; the other decks spend their
   steps where nothing moves (ramp1ms, vddok_ramp) or at the start-ups and falls under ``trtol=1``
   (restart). Fix, one deck at a time, each compared before and after (the comparisons are in the
   decks' comments): vddok_ramp's and vddok_step's waits shortened, and vddok_ramp's steps held at
   0.1 us only through the power-up by a step pacer; restart's stays at VCC shortened to 22 us after
   each ramp; enbl_od ends once ENBL has fallen; enblq at a 50 ns step. The sequence keeps its
   schedule, events and checks: its clock is a sine read at mid-rail, which sets no breakpoint,
   rising at the old edges and slowed to 50 kHz through the quiet spans (the watchdog counts there
   and nothing else), the sensor's controls have 0.2 us edges, and step pacers (capacitors driven
   in quadrature by B sources, no part of the monitor) hold the old 0.5 us step, and 0.2 us over
   each 10 us ramp's release, while elsewhere the step may grow to 5 us: 1421 to 366 s of CPU at tt
   (86,058 to 12,357 rows, 0 wrong states), 1189 to 381 s at ss_cold run side by side (the same two
   FAIL lines), 314 s at ff_hot (0). ngspice sets trtol=1 itself in a deck with XSPICE devices, so the
   rest, about 10,000 rows at every corner, is the monitor's own edges at trtol=1.
   Attempts not kept:

   * restart without ``.option trtol=1`` (30 ss_cold samples of a development copy on the 325 us
     timing): 1320 s of CPU against 3868 s, but sample 8 fell into the false solution at 203 us,
     right after the restart from 1.0 V (taps at -1.03 V, VCC 32 mV above its source, 21 wrong states
     against 1; no node passed the measurement's 10 V limit, so it still counted), and samples 3, 11,
     18, 21 and 29 changed their FAIL lines, releases moving across the 10 us deadline; trtol=2 and
     trtol=3 gave sample 8 two wrong states against one. The option stays until the amplifier's
     nulling resistor no longer leads the solver there.
   * ramp1ms cheaper: a 2 us step (half the CPU) moved the ENBL error by 0.15 to 0.19 points at tt
     and ff_hot; ``trtol=1`` with 2 or 5 us steps was hardly cheaper; Gear at 5 us fell into the
     false solution in tt sample 3 (V12 at -1054 V at 741 us); Gear at 2 us was 29% cheaper with no
     false solution in 25 runs, but moved the ENBL error by 0.2 to 0.5 points in some samples; the
     trapezoidal rule with 0.5 us steps held only through the start-up missed by 1.19 points at tt
     sample 3. The deck itself is not converged there (open item ramp1ms_time_step), so no change
     could be held to the 0.1-point rule, and it stays as it was.
   * vddok_ramp at 0.5 us after the power-up moved the ss_cold trip by 2.09 mV (rule 2.4 mV, kept
     at 0.25 us), and Gear at 0.5 us moved tt by 3.1 mV; vddok_step at 0.25 us after the power-up moved
     its ss_cold delay from 1.065 to 0.916 us, so it stays at 0.1 us.
   * tempco with 30 us runs a temperature: V12 not settled at 115 C, and no cheaper.
   * the sequence with a 100 kHz clock and a re-timed schedule (hold of 1 cycle, watchdog of 400):
     14,563 rows, no cheaper, and in the event with VDD at 1.45 V VCC_OK falls only 4.9 to 5.8 us
     after VDD_OK, so a clock slower than about 2.4 us loses flag_vdd there; pacing the 1 ms ramps
     by VCC band cost more rows than trtol=1 alone; no fine pacer over the releases moved tt's
     releases by up to 0.3 us.
   * the sequence with ngspice's KLU solver in place of Sparse: about 12% faster at tt (0 wrong
     states) but 22 wrong states at ss_cold against 2.

   Seen on the way: a copied run folder must carry signoff's ``spice/.spiceinit`` (``ngbehavior=hsa``
   and ``numdgt=10`` among others); without it tt's ENBL error on ramp1ms read 5.58 against 5.31%
   and ss_cold sample 12 started.

Step of ramp1ms and vddok_step not converged
   Symptom: ramp1ms at tt gives an ENBL error of 5.314% at its 0.5 us step, against 5.547% with Gear
   at 0.25 us, which agrees with the trapezoidal rule at 0.25 and 0.15 us (5.539, 5.475%); 4.116 against
   4.174% at ff_hot and 2.025 against 2.045% at ss_cold; at tt sample 3 ENBL rises twice (3.41%) where
   the reference rises once (3.77%). A change of the matrix solver alone (KLU for Sparse) moved tt by
   0.42 points. vddok_step's delay at ss_cold is 1.065 us at 0.1 us, 1.093 us at 0.05 us and 1.069 us
   with Gear. Cause: ENBL rises about 1.5 us after the hold lets go of X, while V12 still rings; the
   trapezoidal rule makes LOOP_OK dip to -0.53 V there, where Gear shows no dip, which shifts the delay
   chain in enbl_cmp. Fix: none yet; both are open items (ramp1ms_time_step, vddok_step_time_step),
   as ramp10's step is. Runs: development copies of the decks of commit 692c18b, 2026-12-26.

Comparators, dividers and release
---------------------------------

Slow falling trip of bor_cmp
   Symptom: on the 10 mV/us VDD ramp VDD_OK fell at 1.462 V, and the 1 V/us step gave 1.61 us
   (bor_cmp with div_vdd, tt). Cause: about 100 fF of pair drain and the channels of the stacked
   mirror devices, in triode, sat on the gain node, which had to travel about 0.9 V. Fix: cascodes
   with their gates at VSS, a self-cascoded mirror and a three-unit tail.

Hysteresis too large
   Symptom: 21 mV at the input instead of about 12 mV (bor_cmp trip sweep, tt). Cause: an injected
   0.083 uA with the pair at a gm/ID of only about 18. Fix: four bias units in series (0.056 uA),
   giving 12.4 mV.

Comparator output high at low VCC with bias present
   Symptom: OUT followed VCC from about 0.8 V (bor_cmp default-state run, tt). Cause: the starved
   pair left the gain node low while a fixed bias-unit load pulled the second stage high. Fix: the
   second-stage load is a copy of the mirror current.

Comparators decide late after start-up
   Symptom: ENBL rose 16 us after the bias arrived (30.8 us at ss_cold), the brown-out outputs 7 to
   9 us, and V06 was kicked to 0.81 V (start-up run, tt and ss_cold). Cause: the tails had to charge
   several pF of gate-to-well capacitance from 0 V, about 14 pF in enbl_cmp. Fix: a precharge in
   bor_cmp, a boost in enbl_cmp while LOOP_OK is low, and a clamp on the gain node; ENBL now rises
   0.5 to 2 us after LOOP_OK.

ENBL threshold collapsed at 125 C
   Symptom: 84.9 mV instead of about 101 mV (enbl_cmp threshold sweep, ff_hot). Cause: the new clamp
   conducted at the trip level of the second-stage NMOS. Fix: that NMOS made 4/1.

ENBL threshold 6.6 mV low
   Symptom: 71 mV against a 77.6 mV design (enbl_cmp threshold sweep, tt). Cause: the three-high tail
   stacks deliver 0.94 of the nominal current. Fix: the threshold resistor raised from 310 to
   347 kOhm.

Release delay too long
   Symptom: td of 3.18 us (release sequence, tt). Cause: the Schmitt trigger's feedback NMOS (2/0.5)
   put its upper threshold at 0.8 VCC. Fix: 0.42/1, giving 0.55 VCC.

ENBL overdrive under mismatch
   Symptom: the smallest overdrive in six samples was 1.1 mV, and two samples printed none
   (``signoff sim ... enbl_od --corner ss_cold,tt --samples 6``). Cause: the threshold was the tail
   current times a resistor, so it carried the mismatch of the bias line's current. Fix: the
   threshold is set by a ratioed NMOS mirror load (12:3 units) under an equal input pair, about
   n VT ln 4, which no bias current enters; eight samples at tt then gave 14.0 to 17.3 mV.

ENBL threshold collapsed when the comparator was starved
   Symptom: ENBL rose at VCC = 1.59 V with the tap 9 to 11% low (ramp1ms, tt). Cause: with the
   threshold made as tail current times a resistor, it fell to zero when the tail lost its headroom.
   Fix: the ratioed mirror threshold above; the tap error at ENBL on the 1 ms ramp is then 1.73%.

Flags follow VCC up after a fast switch-off
   Symptom: RST_N and VCC_OK high at VCC = 1.07 V on the ramp after a fast switch-off (sequence, tt,
   313 us). Cause: logic nodes keep 0.35 to 0.5 V through the switch-off, and every gate with such
   an input lets its PMOS pull its output up with VCC. Fix: the output stages and ENBL_Q pull up only
   through bias units. The flags still sat at about 0.55 V with VCC at 1.00 V.

Flags at 0.55 V with VCC back at 1.0 V
   Symptom: RST_N at 0.552 V, VCC_OK 0.567 V, ENBL 0.53 V and ENBL_Q 0.61 V at VCC = 1.04 V after 20 us
   off (release development deck, tt). Cause: the outputs kept 0.42 to 0.5 V through their PMOS drain
   junctions while VCC was 0, and nothing discharged them. Fix: a small inverter on VDD senses VCC and,
   while VCC is under about 0.9 V, turns on NMOS clamps on ENBL, the delay node, ENBL_Q and the three
   outputs; VCC reaches only gates there, so nothing flows from VDD into VCC. The sequence then has no
   error at tt and ff_hot. The clamp needs VDD: with both rails absent the residual charge stays.

enbl_cmp current read as 1.32 uA
   Symptom: enbl_cmp over its 1 uA budget (threshold deck, tt). Cause: the deck counted the bias
   stand-in's 0.25 uA twice; the block drew 0.82 uA. Fix: the stand-in got a supply of its own, and the
   second stage's bias copy was cut from four units to two (0.69 uA at tt, 0.92 uA at ff_hot).

Flags high with VCC held at 0.5 or 1.0 V
   Symptom: RST_N, VCC_OK and VDD_OK rose to VCC at 42 or 138 us, as VCC settled at 0.5 or 1.0 V, in 15
   of 30 ss_cold samples of the restart bench run without ``.option trtol=1`` (signoff sim of restart at
   ss_cold, development settings, bg_ota with its pair's wells at VCC, since undone); with trtol=1 they stayed low, and with trtol=3 at a 0.25 us step
   they rose again in ss_cold sample 22 (development runs of that sample). Cause, from that sample with
   the release's nodes saved: the fast drop pulls VBP 0.17 V under VSS, so every bias unit stays on at
   VCC = 1.0 V, while the brown-out comparator's pair sits under its threshold; its output resolved
   high in one step of the solver, and the old clamp (CLR, VDD while VCC is under one nfet threshold)
   was off at 1.0 V at -40 C. The flags' state at such a VCC was decided by the solver, not by the
   circuit. Fix: CLR held until VCC passes a thick-oxide nfet threshold plus a core-oxide diode (1.28
   V at ff 125 C to 1.76 V at ss -40 C, DC sweep of the block), with a weak pull-up from VDD (0.10 to
   0.15 uA); the same 30 samples then show no flag above VSS with VCC under 2.4 V. A first cut with two
   thick-oxide thresholds (2.3 to 2.5 V at ss_cold) held RST_N low for good in ss_cold samples 9
   and 21, where VCC ends at 2.7 V. The stack then left CLR at the diode's 0.46 to 0.63 V with VCC up
   (DC sweep of the block, ff 125 C to ss -40 C), near the clamps' threshold when hot; two inverters
   on VDD now give CLR full levels (under 0.3 uV with VCC at 2.7 V, the same thresholds).

ENBL_Q delay node jumps on a short ENBL dip
   Symptom: after a 0.19 us dip of LOOP_OK, RST_N released 1.68 us after ENBL rose again, with the tap
   12.5% high (ramp10 with a 50 ns largest step, tt); with a 5 ns step the dip lasts 0.37 us and the
   release comes 2.39 us after ENBL. Cause: not settled; the charge left on the delay node accounts
   for about 0.06 V of the 0.57 V jump. Open.

VCC_OK late on the ss_cold dip
   Symptom: VCC_OK, VDD_OK and RST_N still high 2 us after VCC fell under 2.4 V (sequence, ss_cold,
   82.75 us). Cause: bor_cmp's falling delay is about 2 us at ss_cold on a 12.5 mV/us input ramp.
   Open.

VDD_OK high through a VCC brown-out
   Symptom: VDD_OK stayed high while VCC dipped to 2.2 V (sequence, every corner, 84.75 us). Cause:
   VDD_OK was gated only by ENBL_Q. Fix: VDD_OK is CMP_VDD AND CMP_VCC AND ENBL_Q.

No operating point with a bias-sourced brown-out output
   Symptom: '6.6e159 out of range' at VCC = 0 (ramp10, tt). Cause: a fragile Newton path through the
   kit's poly resistor model; it went away when div_vdd's resistors were made ideal as a trial.
   Fix: bor_cmp's output stage left as it was.

Upper limit of the ENBL window delays the release
   Symptom: release 11.05 us after the crossing at tt and 12.86 us at ss_cold (ramp10), with an
   added limb that vetoes ENBL above about 1.15 of the regulated drop. Cause: the veto holds through
   the core's overshoot to about 1.41 V after LOOP_OK, and then needs about 2 us to recover. Not
   wired in while the overshoot stands.

ENBL threshold slope shallower than PTAT
   Symptom: 59, 73 and 93 mV against a regulated drop of 67, 87 and 116 mV at ss_cold, tt and
   ff_hot (enbl_cmp threshold sweep). Cause: the slope factor n falls with temperature, and the
   pair (W 36, L 8, 0.5 uA) sat near moderate inversion, where the ratioed threshold loses more
   of its ratio to the drop towards 125 C. The threshold sweep (DC, ideal core, bias generator
   copied from bg_ota, tt, ss and ff at -40, 27 and 125 C) with the pair at 1152 um2 a side gave a
   ratio falling 8.4% from -40 to 125 C at L 20, 5.7% at L 8, 3.1% at L 4, 3.3% at L 3 and 5% at
   L 2. Fix: pair of 4 x W 72 / L 4 a side and a 23:5 mirror (4.6 in place of 4): 0.892, 0.878 and
   0.864 of the drop at tt, 0.888 to 0.864 at ss, 0.897 to 0.865 at ff; every ratio in 0.85 to
   0.9. enbl_od (``signoff sim ... enbl_od --samples 30`` at tt, ss_cold and ff_hot): at least
   7.1 mV, ff_hot sample 25 (9.9 mV before). enbl_od reads about 2.5 mV more than the DC sweep's
   margin, since its 0.2 mV/us ramp meets the comparator's delay near the trip: at tt, 27 C it
   gives 13.1 mV, and 11.4 mV with the ramp four times slower, against 10.6 mV from the sweep;
   as 1 - od/drop its ratios are 0.837 to 0.859, flat over -40 to 125 C (``--at
   temp=-40,27,125``). Tried and not kept: one tail unit in place of two, which flattens the
   ratio's fall to 2.2% (0.875 to 0.856 with 23:5) but halves the comparator's speed (next two
   notes).

ENBL high with the drop at 0.68 of its regulated value
   Symptom: with the new threshold (0.864 at 125 C) the tap error at ENBL's edge on ramp10 at
   ff_hot grew from 10.3% to 11.8% (development copy of ramp10 with enbl_cmp's nodes saved).
   Cause: DROP rose at the moment the boost ended, with the drop at 0.68 of its regulated value.
   The boost's end steps the tail from several uA to 0.5 uA; the mirror's diode node (about
   2500 um2 of gates) holds its charge for about half a microsecond, the output units keep
   sinking the boosted current, and X falls, which reads as a drop above the threshold. The same
   step coupled through the pair's gates pulls the drop from 0.85 to 0.68 of its regulated value
   and the tap from 1.097 to 1.047 V. The old threshold (0.81) hid this, as the ENBL edge then
   fell in the same dip. Fix: the gate takes LOOP_OK delayed on its rise (four bias units in
   series into a 16 um2 gate, about 0.7 us at tt), cleared at once when LOOP_OK falls. ramp10 at
   tt, ss_cold and ff_hot (signoff sim, drawn core): ENBL error 3.27, 2.22 and 1.32% (3.97, 3.53
   and 10.32% before); release 7.05, 9.16 and 5.62 us (6.23, 8.07 and 5.13 us before). A 9 um2
   gate left ENBL at 5.9% at ff_hot. The release at ss_cold keeps 0.85 us to its 10 us limit.

Smaller PTAT boost in enbl_cmp
   Symptom: with the boost made of four bias units (1 uA at tt) in place of the 3 to 15 uA device,
   the overshoot on ramp10 fell to 3.8% at ff_hot and 6.6% at tt, but the release came at 12.5 us
   (tt) and 24.3 us (ss_cold) with one tail unit, 8.7 and 14.0 us with two (development copies
   of ramp10, drawn core). Cause: at ss_cold the tail lagged LV2 and LV3, the pair's gates loaded
   them as several pF and LOOP_OK came at 15 us; the mirror's diode node, fed only by the pair,
   took about 3 us to charge, and X then slewed from the clamp with about 10 nA. Not kept. The
   runs show that the abrupt end of the large boost is one cause of the tap's dip after LOOP_OK,
   and so of the overshoot that follows it (startup_overshoot); a boost that ends gradually, or
   one ended by a sense of the pair's conduction before LOOP_OK, is not yet tried.

Reset released late at ss_cold
   Symptom: RST_N rose 11.09 us after VCC crossed 2.7 V at ss_cold (ramp10 from the state in use,
   with the resistor's coefficient, as above). Cause: two parts of release. The bias reset, a weak
   NMOS follower from VDD, held VBP about 0.75 V above VCC while VCC was off, VBP kept that lead up
   the ramp (2.72 V with VCC at 2.16 V), and the kick had to pull it down from there. And ENBL_Q's
   delay, one PTAT bias unit into CD read by a Schmitt trigger at about 0.6 VCC, took 4.02 us at
   ss_cold: 5.2 loaded constants of V06 against 3.5 at ff_hot (enblq), since the unit's current
   falls with VT and with the resistor's coefficient while the trip does not. Fix: while CLR is high
   VBP is tied to VCC (an NMOS switch for low VCC and a PMOS one above |Vtp|, its gate a VCC-domain
   copy of CLR), which gave 10.25 us; and CD is read by an inverter that trips about one PMOS
   threshold under VCC, so the delay follows V06's constant: 3.42, 3.43 and 3.66 constants at
   ff_hot, ss_cold and tt with CD 10.25 x 10.25 um, 2.67 us at ss_cold. Release 8.92 us at ss_cold
   and 9.66 us at ss, -40 C with VCC at 3.6 V, where the trip sits higher (``signoff sim ... ramp10
   --corner ss_cold [--at vdd=3.6]``, 2026-12-27). Tried and not kept: CD charged from VCC through
   2.4 MOhm of poly, an RC delay, which gave 5.99 constants at ss_cold against 3.24 at ff_hot, as the
   Schmitt's trip moves with the corner as a fraction of VCC.

Cold start after a VCC-off gap still late at ss_cold
   Symptom: in the sequence at ss_cold the ramps after the 20 us VCC-off gap and after the fast
   switch-off release 10.32 us after VCC crosses 2.7 V (``signoff sim ... sequence --corner
   ss_cold``, 2026-12-27), against 8.94 us for ramp10 from the state in use; a development copy of
   ramp10 with a 20 us gap at 0 V gave 10.37 us. Cause, partly found: after 20 us at 0 V the core's
   nodes are not yet at that state (TAIL 0.48 V, LOOP_OK 0.63 V, HOLD and XHOLD -0.05 V), and X's
   hold lasts 5 us after the crossing instead of 4.4. Tried and not kept: LOOP_OK grounded by the
   clamp too (an NMOS on CLR); LOOP_OK was then 0 V at the ramp's start, and the release was
   10.37 us again. Open (function, restart_mismatch).

VCC_OK late on the sequence's VCC dip at ss_cold
   Symptom: VCC_OK, VDD_OK and RST_N fell 1.4 us after VCC passed 2.4 V on the 50 mV/us dip, against
   the sequence's 1 us (same run); they had met it before the benches gave res_xhigh_po its
   temperature coefficient. Cause: with the coefficient every bias unit is about 15% smaller at
   -40 C with resistors high, and bor_cmp's delay grows with it. Open (function).

Temperature box over its limit with the resistor's coefficient
   Symptom: the tap's box over -40 to 125 C read 1.2475% at tt against 1.2%, drift 75.6 ppm/C
   (CI run of commit b9ef16f, the first with res_xhigh_po's body coefficient); V12 rose steadily
   by about 15 mV from -40 to 125 C. Cause: R2/R3 = 11.13 had been centred on runs without the
   coefficient (box 0.32%). With it every resistor falls as the temperature rises, so the PTAT
   current VT ln 6 / R3 grows faster than the absolute temperature and V_BE1 falls less. Fix:
   R2/R3 = 10.61 by shorter unit strips (67.49 um, 23.82 kOhm), with R3 kept at 26.94 kOhm by
   longer trim strips (17.62 um), so every branch current stays as it was; OUT12 settles at
   1.203 V and Rtop is 1.90 kOhm. A sweep of the trim alone on the schematic core (tempco at tt,
   2026-12-27) gave the box's minimum near R2/R3 = 10.5, where OUT12 falls under 1.200 V, so
   10.61 keeps V12 at 1.200 V with some Rtop. Box 0.175% and drift 10.6 ppm/C on the drawn core
   (``signoff sim signoff/needle_guard.toml tempco --corner tt``, 2026-12-27). Tried and not kept:
   R3 raised to 28.28 kOhm (trim strips 18.5 um) with the units as they were. Box 0.181%, but the
   start-up overshoot rose to 10.10%, 20.54% and 9.00% at tt, ss_cold and ff_hot, against 7.52,
   17.94 and 7.49% (ramp10, same day): OUT12's start-up peak stays at 1.307 V at tt whatever R3
   is, while its settled level falls. With R1 and R2 scaled down instead, the drop across R2
   shrinks during the start-up too, and the overshoot read 8.15%, 18.74% and 6.81%.

ENBL early after LOOP_OK at ff, 125 C, 2.7 V
   Symptom: at the ENBL edge on the 10 us ramp the tap was up to 13.15% under final (sample 12),
   over 10% in 8 more of 30 samples and 10.00% nominal, at ff, 125 C, VCC 2.7 V, from the state
   VCC off with VDD up settles to, with the resistor's coefficient (``signoff sim
   signoff/needle_guard.toml ramp10 --corner ff_hot --at vdd=2.7 --samples 30``, 2026-12-27, drawn
   core; row enbl_ramp10_2v7_mismatch). Cause, from the same runs with enbl_cmp's nodes saved: in
   every sample DROP rose 0.4 us after LOOP_OK with the drop at about 0.67 of its regulated value,
   and ENBL rose when the delayed LOOP_OK did, with the drop at 0.76 to 0.83 of it, not at the
   threshold (0.864). The boost (3.6 to 13 uA, W/L 1/8) charges the mirror's diode node above its
   running level; after LOOP_OK the output units keep sinking that current, X falls and DROP reads
   high. At 2.7 V and 125 C the core still settles for about 2 us after LOOP_OK (the bias line
   is still rising), and the gate's delay is at its shortest there (0.6 us). Attempts, each on
   development copies of ramp10 in copies of those run folders, at ff, 125 C, 2.7 V (nominal and
   sample 12) and the named corners:

   - Mirror units of 3/15 in place of 4/20 (the same current density, 0.56 of the gate area):
     at most 3.88% in the 30 samples at 2.7 V, but 11.75% at ff_hot sample 25 and 7.29 to 9.15% in
     four more ff_hot samples (signoff sim, 30 samples at each corner). The mirror then settles
     and DROP reads the drop, but X slews from its clamp for about 1 us, and ENBL at 3.6 V came
     during the tap's overshoot.
   - A larger gate capacitor on the delay (24 and 40 um2 in place of 16): sample 12 10.27 and
     7.06%, but the release at ss_cold with VCC at 3.6 V, set by ENBL there, moved with it to
     10.14 and 11.32 us.
   - A delay with a PTAT trip (LD precharged to an NMOS diode fed by the chain, tripping where a
     copy carries eight times the chain's current), longer at 125 C than at -40 C: with a 36 um2
     gate sample 12 gave 6.5%, but ff_hot sample 25 13.8% and tt 6.7%; a delay that waits for the
     core at 2.7 V puts ENBL in the overshoot at 3.6 V.
   - Short-channel boost devices in the pair's well, drains to VSS while LOOP_OK is low, so that
     the boost bypasses the mirror: with W/L 288 a side the mirror starved during the boost and
     ENBL came 6 to 19 us late; at W/L 144 and 288 (L 1) the share moved with the corner, tt
     sample 25 15.5%.
   - Smaller boosts: W/L 0.42/20 (0.7 to 2.7 uA) gave at most 1.8% at 2.7 V and 7.2% at ff_hot,
     but in ss_cold sample 4 DROP rose, fell and rose again (ENBL twice) and tt sample 25 read
     9.6%; W/L 0.42/8 left sample 12 at 12.0%.

   Fix: the boost at W/L 0.42/12 (1.1 to 4.5 uA at TAIL 1.3 V). Its smaller charge on the diode
   node no longer holds DROP high at 2.7 V and 125 C, and DROP rises with the drop; at ss_cold and
   tt the diode node still holds DROP high past the delay, as before. ramp10 with 30 samples at
   each of ss_cold, tt and ff_hot and at each of them with VCC at 2.7 V (``signoff sim ... ramp10
   --corner ss_cold,tt,ff_hot --samples 30``, 2026-12-27, drawn core): at most 4.33% at ff, 125 C,
   2.7 V (13.15 before), 6.06% at ff_hot (2.70), 6.93% at tt (5.36) and 9.80% at ss_cold (4.25);
   ENBL and RST_N rise once in every run; the worst overshoot at ff_hot falls from 12.45 to 8.09%.
   The ss_cold figure has little margin: in sample 25 ENBL rises at the delayed LOOP_OK while the
   tap is in the dip after the boost's end (drop at 0.63 of its regulated value), and the same
   run with the boost device's drain drawn as for a W = 1 device read 10.5%.

ENBL in the tap's dip at ss_cold
   Symptom: at ss_cold sample 25 ENBL rose with the tap 10.52% under final on the 10 us ramp at a
   10 ns largest step, every other sample at most 5.46% (``signoff sim signoff/needle_guard.toml
   ramp10 --corner ss_cold --at tmax=10n --samples 30``, 2026-12-27, drawn core; row
   enbl_ramp10_step10ns_mismatch); ramp10's own 50 ns step read 9.80% (CI run of commit
   c61f32c). Cause, from a copy of that run with enbl_cmp's nodes saved: LOOP_OK rose 3.56 us
   after VCC reached 2.7 V, the tap fell from 4.6% over to 15.8% under final in the next
   microsecond, and ENBL rose on the delayed LOOP_OK 1.0 us after LOOP_OK, while the mirror's
   diode node, charged by the tail boost, held DROP high (the drop was at 0.64 of its final value).
   The sample's bias line sits 17 mV further from VCC than nominal, so its delay chain is about 20%
   faster (1.0 against 1.28 us), and its dip is the deepest of the 30 (next 7.6% under final,
   sample 14). With the 1/8 boost the same sample's dip reached 12.8% under and the tap was back
   within 3% at the delayed LOOP_OK. Attempts, in copies of signoff's run folders with enbl_cmp
   replaced, 10 ns step, 2026-12-27:

   - Extra diode units on the mirror's diode node while the boost is on (W/L 4, 8 and 16 times the
     23 units', switched by LOOP_OK): XD then stays at its running level, but X sits at its clamp
     during the boost and ENBL came 4.3 us after LOOP_OK in sample 25 (release 10.10 to 10.20 us).
   - The same with output units to match on X, switched off break-before-make: the comparator
     reads the dip (X at its clamp while the drop is under the trip), but once the drop is back
     over the trip X's fall from the clamp and YL's rise take 2.5 us: sample 25 0.22 to 0.79%
     with its release at 10.14 to 10.37 us, ss_cold sample 4 released at 12.60 us.
   - The 1/8 boost with those units (8 times): sample 25 0.13%, release 7.01 us, but the
     overshoot at ff_hot 7.33% nominal (4.98%) and 12.73% in ff_hot sample 25 (8.56%).
   - Boosts of W/L 0.42/10 and 0.42/8 alone: sample 25 9.52 and 8.11%, but ff, 125 C, 2.7 V
     sample 12 7.91 and 12.03% (0.34%), and ff_hot's nominal overshoot 5.21 and 5.54% (4.98%).
   - LDB's inverter on one bias unit alone (a 0.42/4 NMOS, gate unchanged): sample 25 9.57%; with
     a 1/1 NMOS the trip fell to 0.99 V and sample 25 read 12.57%.

   Fix: LDB's inverter has one bias unit as its load in place of a weak PMOS on LD, and a 0.42/4
   NMOS, so LD trips where that NMOS sinks one unit, 1.15 V at ss_cold and 1.18 V there with VCC at
   3.6 V (the PMOS made it 1.04 and 1.16 V), and the delay's gate grows from 16 to 17.6 um2; a
   PMOS on LOOP_OK holds LDB high while LOOP_OK is low. The delay is 1.13 us in sample 25, 1.41
   us nominal at ss_cold and 1.17 us there at 3.6 V (1.19). ramp10 at 10 ns over the 30 ss_cold
   samples: at most 8.38% (sample 25), next 4.77%; ramp10 at 50 ns, 30 samples each: at most
   5.30% at tt, 7.66% at ss_cold, 4.80% at ff_hot and 4.41% at ff, 125 C, 2.7 V, ENBL and RST_N
   once in every run. The cost is at ss_cold: the release there moves from 8.85 to 8.99 us
   (10 ns), the restarts of samples 13, 20 and 21 now release 10.02 to 10.07 us after the
   crossing (9.70 to 9.90 us), so restart_mismatch misses in 10 samples against 7 (still 3 wrong
   states at sample 12), and the sequence's two late ramps release at 10.42 and 10.39 us (10.26
   and 10.25; ``signoff sim ... restart --corner ss_cold --samples 30`` and ``... sequence
   --corner ss_cold``).

ENBL twice on the 1 ms ramp at ss_cold
   Symptom: in the CI run of commit 83fec10 ENBL rose twice on the 1 ms ramp in ss_cold samples 4
   and 9: at VCC 1.90 V, falling 10 and 23 us later and rising again at 1.93 and 1.99 V, with the
   tap within 1% of final at each rise; RST_N rose once, at 2.41 V. In the CI run of commit
   c61f32c, before the change above, every ss_cold sample that gave a value had one rise. Cause,
   partly found: a rerun of sample 4 with enbl_cmp's nodes saved (copy of that CI run's folder,
   2026-12-28) shows LOOP_OK and the delayed LOOP_OK high throughout, and DROP falling and rising
   again as X moves between 0.6 and 0.8 V, around the second stage's trip (DROP fell with X at
   0.80 V and rose with it at 0.75 V), as VCC passes 1.9 to 2.0 V; why X stayed clear of the trip
   there before the change was not examined. Open; no row counts
   ENBL's rises on the 1 ms ramp, and the datasheet states them.

ENBL in the tap's dip at ss, -40 C, VCC 3.6 V
   Symptom: at ss, -40 C with VCC at 3.6 V, mismatch sample 25, ENBL rose with the tap 16.79% under
   final on the 10 us ramp at a 20 ns largest step (16.67% at 10 ns, 16.74% at 5 ns), every other
   sample at most 7.39% (sample 14), nominal 1.76% (``signoff sim signoff/needle_guard.toml ramp10
   --corner ss_cold --at vdd=3.6 --at tmax=20n --samples 30``, commit af0cfea, 2026-12-28, drawn
   core; row enbl_ramp10_3v6_mismatch). The same deck over the 30 samples at tt and at ff, both at
   -40 C and 3.6 V (``--corner tt --at temp=-40``, ``--corner ff_hot --at temp=-40``, passives as in
   those corners): at most 11.64% at tt (sample 25, next 7.10%) and 9.75% at ff (sample 23, next
   8.45%); ENBL and RST_N rose once in every run. The same runs show releases later than 10 us under
   mismatch: in 11 of the 30 samples at ss, -40 C, 3.6 V (12.72 us in sample 12, 10.00 to 10.73 us
   in samples 3, 8, 10, 11, 13, 17, 18, 21, 27 and 29) and at tt, -40 C, 3.6 V (10.19 us in sample
   12); no row runs the release under mismatch with VCC at 3.6 V. Cause, from a copy of the sample
   25 run with enbl_cmp's nodes saved: LOOP_OK rose 3.64 us after VCC crossed 2.7 V (at half of VCC)
   with the tap 4% under final and falling, the tap fell to 17.3% under final 0.9 us later, rose to
   14.1% over at 6.6 us and came back within 10% at 7.2 us. Through the dip the mirror's diode node,
   charged by the tail boost and by the pair's tail node as it falls after the boost, held X low and
   DROP high (the drop at 0.55 of its final value), and ENBL rose 0.2 us after the delayed LOOP_OK,
   which came 0.94 us after LOOP_OK.

   The dip is the core's: in copies of that run with enbl_cmp replaced (20 ns step, 2026-12-28) the
   tap fell 20.9% under final with the tail boost left on throughout, and 20.2% under with the
   comparator's inputs fed through ideal buffers (a diagnostic, not a design). And the drop across
   R22 lags the tap as it comes back: it crosses the threshold (0.864 of final) about 5.78 us after
   the crossing, with the tap already 1.7% over final, and the tap passes 10% over at 6.15 us. So a
   comparator that reads the drop at once would give about 2% there, and one that needs more than
   0.35 us after the drop's crossing gives ENBL in the overshoot; a longer delay of LOOP_OK does not
   help either, as the tap is back within 10% only at 7.2 us and ENBL_Q's delay then puts the
   release past 10 us (as with the larger delay capacitor under "ENBL early after LOOP_OK at ff, 125
   C, 2.7 V"). Three attempts, each in copies of the sample 25 run folder with enbl_cmp replaced, 20
   ns step, 2026-12-28; none kept:

   - Mirror units on XD and X while the boost is on, 23:5 as the mirror (L 1, W 73.6 and 16),
     switched off after the boost by a second inverter on LOOP_OK's inverse: XD stayed at 0.866 V
     during the boost (0.871 V final), but as the boost ends the pair's tail node falls by 150 mV
     and its several pF discharge through the pair into the mirror, so XD rose to 0.904 V and DROP
     was high through the dip again: 16.42% (W 147 and 32: 15.71%, ENBL twice).
   - A faster mirror: units of 2/10 in place of 4/20 (the same current density, a quarter of the
     gate area), an NMOS clamp (0.42/8) on X, the threshold buffer's PMOS at 0.42/4, four copies on
     YL and six bias units on ENBL's pull-up. The threshold stays close (``signoff sim ... enbl_od
     --corner tt,ss_cold,ff_hot``, 30 samples each: overdrive 6.63 to 11.80, 4.65 to 9.77 and 7.30
     to 15.50 mV, against 6.82 to 11.38, 6.03 to 10.85 and 5.39 to 14.11 mV as built), and the
     comparator now reads the dip, but about 0.25 us after the delayed LOOP_OK: ENBL rose at 4.74
     us, fell, and rose again at 6.59 us with the tap 15.0% over final (row figure 16.62%, release
     9.90 us). With units of 1.5/7.5, the clamp and the buffer alone, ENBL rose once, at 7.12 us,
     11.05% over final, and the release came at 10.15 us.
   - The second stage's input device xc1 at 0.42/1, so that X trips 80 mV under its clamp, with
     units of 1.5/7.5: DROP rose at 6.15 us, 0.37 us after the drop reached 0.864 of its final
     value, and over the 30 samples at ss, -40 C, 3.6 V the figure was 11.78% (sample 25; next
     6.83%), release 9.44 us nominal (``signoff sim ... ramp10 --corner ss_cold --at vdd=3.6 --at
     tmax=20n --samples 30`` on a copy of the tree). But the clamp's current at the trip lowers the
     threshold: overdrive 13.24 to 23.23, 9.13 to 19.43 and 20.27 to 30.53 mV at tt, ss_cold and
     ff_hot, so ENBL rose with the drop well under 0.85 of its regulated value (DR4).

   Open: the row stays unmet at 16.79%. Its cause is the tap's swing of 17% under and 14% over final
   in the 3.5 us after LOOP_OK at the cold crossings with VCC at 3.6 V, the same start-up of the
   core as the overshoot rows (startup_overshoot, crossing_startup_overshoot), which a comparator on
   the drop across R22 with the threshold of DR4 cannot time ENBL within.

Benches
-------

Operating point refused in mismatch samples
   Symptom: '0, -inf out of range' and 'out of range for ^' before the transient in samples 1, 8,
   16, 20 and 27 at tt and 15 at ss_cold, and an operating point with V12 at -6885 V in sample 30 at
   ss_cold (full signoff run, 30 samples). Cause: every bench starts with VCC at 0 V, where the
   operating point has no current to steer Newton's method, and some mismatch draws sent it through
   the kit's diode and resistor expressions out of range. Fix: every whole-monitor bench starts its
   transient with ``uic``; tt sample 1 then ran. What state that start stands for is under "Benches
   without the resistor's temperature coefficient and with VDD at 0 V".

Netlist title lines read as devices
   Symptom: 'could not find a valid modelname' in an included netlist (ramp10, tt). Cause: ngspice
   reads the first line of an included file as a device line, not as a title. Fix: every netlist
   file begins with a ``*`` comment as its title.

Tap above VCC after a restart in mismatch samples
   Symptom: V12 at 4.29 V and OUT12 at 4.38 V with VCC at 3.34 V, and every flag low, from 165 us
   on (sequence, tt, mismatch sample 29, ``signoff sim ... sequence --corner tt,ss_cold --samples
   30``, stopped after 16 of the ss_cold samples); samples 19 at tt and 6 and 8 at ss_cold printed
   nodes of -297, 50.6 and 1340 V. Cause: the solver leaves the physical solution; not proven
   which device holds it there. The kit notes warn that res_xhigh_po can give a false operating
   point of hundreds of volts, and its body resistance expression (models_resistors.spice) turns
   negative at a large voltage across it, which could sustain such a state.
   Tried and not kept: Gear integration in every whole-monitor bench. Sample 29 then restarted
   and released reset about 3 us after the ramp, but the 30 samples at tt again gave two samples
   stuck in a false state (taps at -0.99 and -2.47 V with VCC 0.6 V above its source), and the
   nominal ss_cold sequence jumped to V12 = 4012 V at 325 us and gave no count (CI run of commit
   6816fe9). In the same partial ss_cold run, sample 15 counted 42 wrong states, with RST_N still
   low 32 us after the 10 us restart from 1.0 V; that sample was not examined further. The
   sequence's mismatch row (function_mismatch) was later replaced by restart_mismatch, which runs
   the restarts without the sequence's long tail (FC4).

VDD_OK benches found no falling VDD after the change to uic
   Symptom: 'no fall_v: supply never falls' at every corner (vddok_ramp, vddok_step and vccok, full
   signoff run). Cause: with uic the VDD pin starts at 0 V and charges through 10 Ohm, and the
   measurement takes the first sample as the supply's starting level. Fix: the three decks set
   ``.ic v(vdd)`` to the core rail, since VDD is up before each run; 1.481 V and 0.871 us at tt again.
   Every whole-monitor deck now does.

Temperature sweep started at -75 C
   Symptom: the tempco sweep's first point was -75 C (tempco, tt). Cause: ``compose`` read
   ``-40 -25 -10`` as one expression. Fix: negative values in parentheses; the measurement now
   requires the sweep to span exactly -40 to 125 C.

Runaway node after the fast switch-off
   Symptom: V12 reached about 1e5 V from 320.9 us (sequence, ff_hot). Cause: a 1 us largest time step
   let the solver leave the physical solution after the 0.5 us switch-off. Fix: largest step 0.5 us,
   and the measurement refuses any node beyond 10 V.

No VDD trips after the VCC dip
   Symptom: the vccok bench found no VDD_OK trips (vccok, ss_cold). Cause: the monitor had not
   recovered from the VCC dip when the VDD part began. Fix: the VDD part runs first.

Hysteresis read 20 mV high
   Symptom: VDD_OK hysteresis of 57.8 mV and VCC_OK of 69.8 mV on 10 mV/us ramps (vccok, tt), against
   about 31 and 50 mV from the comparator alone. Cause: the comparator's delay of about 0.9 us acts on
   both edges. Fix: the vccok bench ramps at 2 mV/us through the trips, giving 29.8 and 44.0 mV.

Measurements that passed a failing circuit
   Symptom: bench/measure.py, read against the waveforms of a CI run of commit 692c18b on another
   machine, printed passing figures for five kinds of failing waveform: in ss_cold sample 12 of
   ramp1ms ENBL and RST_N never rose and the row startup still passed (settle_us 0, line_pct 0); an
   earlier VDD_OK glitch or a chatter at the slow trip made vddok_step print a delay of 0; a RST_N
   held at 40% of VCC, never under 2%, printed a runt of 0; a second ENBL rise on ramp1ms with the tap
   15% off passed, since only the first rise was read; and a run cut short (a solver failure still
   writes its table) printed a passing tap. Cause: settling and line were read against the run's own
   final value with no check that the core regulates; vddok_step looked for the fall after VDD_OK's
   recovery, not after the step; the runt window ended at RST_N's last sample under 2% of VCC; the
   ENBL error read the first rise only; nothing compared the table's end with the deck's stop time.
   Fix: settling and line need ENBL high at the end and V12 within 6% of 1.2 V (ramp1ms now prints
   V12 too); the step is VDD's last departure from its plateau, with VDD_OK high at its start; the
   runt window ends where RST_N last starts to rise before its release (followed back at most 1 us,
   through kinks of the edge under 2% of VCC: without that, a 0.2% dip on the release edge at 35% of
   VCC in ss_cold samples 1, 4 and 26 read as runts of 29 to 35% in a CI run of commit f01d1b6); the
   ENBL error is the worst
   over every rise; a table that ends before its deck's tran stop time gives no figure. Each case is
   a table in tests/cases/hole_*.txt (written by tests/cases/gen_measure_holes.py), which the old
   measurement passed and the new one fails or reads right (tests/test_measure.py). On the runs of
   this machine's tt benches (commit 692c18b's decks) the figures are unchanged but for the runt on
   ramp10: 0.37% before, 0.01% now, since the old window took in the first samples of the release
   edge itself.

Benches without the resistor's temperature coefficient and with VDD at 0 V
   Symptom: RST_N released 11.09 us after VCC crossed 2.7 V at ss_cold, against the bench's 9.30 us,
   once ramp10 started from its operating point with VCC at 0 V and VDD at 1.8 V and res_xhigh_po had
   its body coefficient (``signoff sim signoff/needle_guard.toml ramp10 --corner ss_cold``,
   2026-12-27). Cause: the kit writes the body of res_xhigh_po as a resistor whose value depends on
   its own voltage; ngspice turns it into a behavioural source and drops the body's tc1 (-1.47e-3 -
   5e-7 rs) and tc2 (2.7e-6 per C squared), so at -40 C with resistors high every body was about 18%
   too small and every PTAT current too large. And every whole-monitor deck started with ``uic``,
   every node at 0 V, VDD included, which is not the state in use, where VDD is up while VCC is off:
   there the bias reset then held VBP 0.75 V above VCC. Fix: bench/res_tc.py gives each body its
   coefficient from ngspice's device listing (tc1, tc2, and dtemp = 2 K for the kit's tnom of 25 C
   against ngspice's 27 C), and every deck with the resistor runs it before its first analysis.
   Starting from the operating point at VCC = 0 V failed in 8 of 30 ss_cold mismatch samples ('out of
   range for ^' in the kit's resistor expressions; ramp10, ``--samples 30``): with VCC at 0 V no
   current steers Newton's method through the VCC domain. Once the bias reset ties VBP to VCC
   ("Reset released late at ss_cold"), that operating point has every VCC-domain node within 1 mV of
   0 V (ramp10 at the three corners), so every whole-monitor deck starts with ``uic`` and
   ``.ic v(vdd)``, VDD at its source, waits at VCC = 0 V, and writes start_state.txt; the
   measurement gives no figure unless, at the ramp's start, VDD is at its source, VCC at 0 V and
   VBP at VCC and settled. At ss_cold the release then reads 8.940 us against 8.923 us from the
   operating point. With the coefficient the temperature box reads 1.247% at tt (tempco, same
   command at tt), over its 1.2% limit ("Temperature box over its limit with the resistor's
   coefficient").

Sequence's core stuck after a large step across the clamp's edge
   Symptom: after the 1 ms restart from 1.5 V at ss_cold V12 settled at 1.34 V with LOOP_OK and
   ENBL low to the end of the run (sequence at ss_cold, 18 wrong states; the same restart in a
   development copy of ramp1ms with a 5 us largest step and trtol=1 started normally). Cause: in
   the sequence's quiet spans the step may grow to 5 us; one 1.25 us step crossed the VCC-absent
   clamp's release and landed on VBP 0.85 V above VCC and TAIL at 2.86 V, which no device can
   drive, and the core went from there into a state with the tail boost on. Fix: a third pacer
   pair holds 0.27 to 0.5 us steps while VCC's source is between 1.1 and 2.1 V; the sequence then
   counts 5 wrong states at ss_cold, the two late cold starts and the three flags above, with 30%
   more rows (16304 against 12459).

ENBL overdrive bench in a false solution
   Symptom: enbl_od gave no figure at ss_cold sample 18 (CI run of commit b9ef16f, the first with
   res_xhigh_po's temperature coefficient); in a copy without the stop, VCC sat 49 mV above its
   source with LV2 at 1.07 V, LV3 at 1.53 V and ENBL low from 20 us on. Cause: the solver left the
   physical solution during the start-up (a current into the supply, which no device in the bench
   gives). Fix: ``option trtol=1`` in the deck, as restart has; sample 18 then gives 14.03 mV, and
   samples 1 to 3 move by at most 0.04 mV (development copies, ``--samples 18``, 2026-12-27).

Restart bench in a false solution at ff_hot sample 27
   Symptom: restart gave no figure at ff_hot sample 27 (CI run of commit 50b91cf): the measurement
   refused the run, V12 at -88 V at 14.0 us, with VCC at 4.2 V against its 3.6 V source. Cause: one
   35 ns step at 13.95 us, while ENBL_Q's delay capacitor charged, landed on a solution with the tap
   string's middle at -1760 V, where res_xhigh_po's voltage coefficient makes the strips' resistance
   negative; the amplifier's nulling node followed to +2.9 kV. The same deck in a copy of the
   sample's folder with signoff's ngspice settings gives the same run, also with a 0.4 us largest
   step; with ``method=gear`` it gives 0 wrong states, as it does without signoff's settings
   (development reruns, 2026-12-27). Fix: open; Gear in the restart deck would move the release
   times of every sample and was not tried over the 90 runs.

CI account counted a stopped run at 1 s
   Symptom: the account of the CI run of commit 7ce279b gave ramp1ms 161 units and 846 in all,
   while ramp1ms's ss_cold sample 13 had run until signoff stopped it at its 30-minute limit.
   Cause: doc/ci_account.py takes a run's time from its command file to its log's last write, and
   ngspice writes nothing to the log between the transient's start and its end. Fix: a deck's
   run whose log lacks ngspice's closing line is counted at the 30-minute limit and listed on a
   line of its own (test_stopped_run_counts_at_the_limit); on that build the account is 941 units.

Layout
------

PNP array fails psdm.1 between the cells
   Symptom: 55 psdm.1 violations (p+ implant spacing 0.38 um) between neighbouring cells of the
   4 x 5 array (``signoff run signoff/bg_pnp.toml --only drc,lvs``). Cause: the kit's PNP cell draws
   its p+ implant to its own 6.7 um edge, so at the 6.72 um pitch (kept for difftap.3) the implants
   of two cells are 0.02 um apart. Fix: p+ implant drawn across every gap between the cells' outer
   implant rings, which lie over the collector rings only.

Resistor ratio row judged at the typical corner only
   Symptom: the r2_r1 row passed with 30 values, and signoff noted that resistors were typical in
   every run (``signoff run signoff/bg_res.toml -j 2``). Cause: a row with samples runs its mismatch
   at the typical corner unless it names its corners. Fix: the row lists tt, ss_cold and ff_hot; 90
   values from 2.9972 to 3.0042.

Start-up cell gate contacts too near the p+ diffusion
   Symptom: 288 Magic errors 'poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)'
   along every PMOS gate contact of bg_start (``signoff run signoff/bg_start.toml --only drc,lvs``).
   Cause: the gate contacts of both rows kept the nfet generator's 0.19 um from the diffusion edge;
   the pfet generator keeps 0.235 um. Fix: gate contact distance by row, 0.19 um for NMOS and
   0.235 um for PMOS.

Amplifier gate contacts too near p+ diffusion
   Symptom: 240 licon.9 + psdm.5a violations (poly contact to p+ diffusion under 0.235 um) at
   every PMOS gate contact of bg_ota (``signoff run signoff/bg_ota.toml --only drc,lvs``). Cause:
   the gate contacts sat 0.19 um below the diffusion, the NMOS generator's spacing. Fix: 0.24 um
   for every gate contact.

Amplifier diffusions out of latch-up reach
   Symptom: 93 LU.3 and 12 LU.2 violations (diffusion more than 15 um from a tap of the other
   type) inside the MOS blocks of bg_ota (``signoff run signoff/bg_ota.toml --only drc,lvs``).
   Cause: the blocks' tap rings alone are too far from the middle rows; the input pair's 25 um
   fingers kept 8 more past 15 um after tap strips were added. Fix: a tap strip joined to the
   ring under every row, and the pair drawn as four fingers of 12.5 um.

Amplifier offset above budget once drawn
   Symptom: ota_offset_sigma 0.535, 0.527 and 0.634 mV at tt, ss_cold and ff_hot (max 0.5) on the
   extracted bg_ota, against 0.392 mV at tt on the schematic with the same bench and seeds
   (``signoff run signoff/bg_ota.toml -j 2``; ``signoff sim signoff/bg_ota.toml ota_alone --schematic``).
   Cause: the input pair was drawn as four fingers of 12.5 um per device (so that every diffusion
   stays within 15 um of a tap); the schematic with only that split gives 0.469 mV, so the kit's
   mismatch does not average over fingers as over area. Fix: each pair device drawn as one 50 um
   finger, as simulated, with an n-tap column on either side of every device (no diffusion more
   than 5 um from a tap); the mirror devices were one finger each already, and the degeneration
   resistors' four series strips carry the same body mismatch as one. Sigma from the runs' logs
   0.392, 0.392 (29 samples) and 0.427 mV at tt, ss_cold and ff_hot, the tt value equal to the
   schematic's (``signoff run signoff/bg_ota.toml -j 2``); signoff gives no figure, as the row
   fails on the next two notes.

Amplifier not regulating in one ss_cold sample
   Symptom: ss_cold sample 3 of ota_alone printed no offset: LOOP_OK low, X at 0.91 V and XS at
   3.6 mV, so the second stage is nearly off while OUT12 still regulates (``signoff run
   signoff/bg_ota.toml -j 2`` on the extracted bg_ota; 2 of 120 samples with ``signoff sim
   signoff/bg_ota.toml ota_alone --corner ss_cold --samples 120``, 0 of 120 on the schematic).
   Cause: mismatch of the PTAT bias generator. Its RS drop is 56.2 mV in that sample against
   64.7 mV mean (sigma about 6% at ss_cold), so the 44 load units give 13% less while the core
   still takes its own PTAT share, and the second stage starves; at 11% low it still regulates. The
   draws follow the netlist's device order, so the schematic's seeds missed it; the nominal
   operating points of schematic and layout agree within 2 mV at X. Fix: open, in the schematic
   (less mismatch in the bias generator or more current share for the second stage at ss_cold).

Kit resistor model overflow voids two runs
   Symptom: 'Error: ... out of range for ^ in line b.xota.x110.x0.brbody' in tt sample 12 and
   ss_cold sample 19, both of which still printed an offset; signoff voids any run with an ngspice
   error (``signoff run signoff/bg_ota.toml -j 2``). The schematic shows the same in bg_res at
   ss_cold sample 79. Cause: the res_xhigh_po body's voltage term overflows during the operating
   point's first iterations. Fix: open. In the CI run of commit 50b91cf it voided ss_cold samples
   17, 25 and 27, each of which printed its offset. The loop bench at the crossing ff, -40 C,
   3.6 V stopped on the same overflow in its operating point (make crossings, commit 7ce279b);
   in the crossings run of commit 83fec10, which changes only enbl_cmp's delayed LOOP_OK, it
   converged and gave 62.0 degrees and 14.5 dB. The overflow itself is not mended.

Reset logic
-----------

Model disagreed with the RTL in every flag
   Symptom: 22,968 mismatches in the 1 MHz set, the model's flags never set while the RTL's
   were (``python3 bench/logic.py``, first run of ``tb/tb_por_seq.sv``). Cause: the model was a
   SystemVerilog class; Icarus 13 shifts an unpacked array member of a class wrongly inside a
   loop (every element took the new sample) and reads a bit select of a packed member as the
   whole vector. Fix: the model is a module of variables and tasks, its input history a packed
   vector per input; 0 mismatches in every parameter set since.

Watchdog expected to clear one edge early
   Symptom: one failed expectation, "watchdog: cleared when VCC_EN low is seen" (same bench,
   1 MHz set). Cause: the bench, not the RTL: wdog is a flop behind the two-flop VCC_EN
   synchroniser, so it falls at the third edge after VCC_EN, as the model also says. Fix: the
   bench expects the third edge.

Reset test read known outputs as unknown
   Symptom: 47,601 unknown-output events with the outputs printed as 00000
   (``tb/tb_por_seq_reset.sv``, RTL and Yosys netlist alike). Cause: Icarus 13's ``$isunknown``
   of a concatenation returned true for known values. Fix: the test reduces the outputs with XOR
   and compares with ``1'bx``; 0 events, and a copy of the RTL with flag_vdd's reset removed
   gives 6,048 events (scratch run, not committed).

por_seq never clocked in the sequence deck
   Symptom: with por_seq co-simulated, CORE_RST_N and every flag stayed at 0 V through a 130 us
   cut of the sequence at tt, while RSTN_1V8 rose at 15.3 us (``signoff sim`` of a development
   copy of ``bench/sequence.sp``). Cause: the RTL has no time scale, so Icarus took 1 s units and
   d_cosim's microsecond events all fell at time 0. Fix: the wrapper ``rtl/por_seq_cosim.sv``
   carries ``timescale 1ns / 1ps`` and the deck compiles it first; CORE_RST_N then rose at
   24.5 us and the VDD-dip and VCC-dip flags set and cleared on time, and the whole sequence at
   tt gave 0 errors.

RSTN_1V8 runt when VDD switches on
   Symptom: RSTN_1V8 high from 0.02 to 0.15 us, with VCC off, as VDD came up in 10 ns at the start
   of the same run. Cause: the down-shifter's inner node FA starts at VSS and only its 20 to
   100 nA load charges it, so the output inverter sees a low input until then; VDD_POR had the
   same lag at its Schmitt node. Fix: a 4 x 4 um MIM from FA (and from vdd_por's SA) to VDD, so
   the node starts with the rail; the runt is gone and VDD_POR is high from 0.01 us.
   That MIM slowed the down-shifter's fall: RSTN_1V8 fell 1.1 us later on the VDD dip at tt, and
   at ss_cold it was still high at 47 us, a wrong state of the whole sequence (``signoff sim
   signoff/needle_guard.toml sequence --corner ss_cold``). Fix: in dshift a 3 x 3 um MIM and one
   0.42/20 load unit instead of two in series; RSTN_1V8 then falls 0.5 us (tt) and 1.3 us
   (ss_cold) after VDD_OK on the dip, with no runt at switch-on (130 us cut of the sequence at
   both corners).

Co-simulation voided by time reversals
   Symptom: the sequence gave no value at any corner: ngspice printed "Error: time reversal
   (8.4015591e-05->8.401507237e-05) in Icarus Shim VPI!" seven times at tt, and an error voids a
   run (CI run of commit 9a1fc63; the run itself reached its end). Cause: after the logic had
   advanced to an analog step's end, ngspice rejected that step and went back about 0.5 ns; the
   shim takes such a step back silently only within one Icarus tick, which was 1 ps. Fix: the
   wrapper's time scale is ``1us / 10ns``, a 10 ns tick; the logic has no delays and a 2 us
   clock, so nothing is lost. The 130 us cut of the sequence at tt that had shown one reversal
   shows none.

Core reset late after the VDD dip
   Symptom: "vdd_dip.recovered.core_rst_n: low at 70.37 us" at tt and ss_cold (CI run of commit
   7d62768, sequence). Cause: at 500 kHz the 4-cycle hold plus the two synchroniser edges put the
   core's release 12 us after RSTN_1V8 (58.6 us), past the 70 us at which the sequence expects
   every output back. Fix: the bench's hold is 2 cycles (release 8 to 10 us after RSTN_1V8); the
   product's 256-cycle hold is unchanged and the logic bench runs both.

Restart bench stalled in one sample
   Symptom: restart at ss_cold sample 23 had not finished after 30 minutes and gave no value
   (CI run of commit 9a1fc63), while the other 89 runs took 1 to 4 minutes. Cause: the solver,
   with trtol=1 and signoff's ngspice settings (ngbehavior=hsa), cut its step again and again
   just after 107 us, as LOOP_OK came up after the restart from 0.5 V; the same deck ran to 130
   us in 30 s without those settings. Which node lacks a path there was not found. Fix: a 1 TOhm
   shunt from every node to VSS (``.option rshunt=1e12``, 1 pA/V) in the restart and sequence
   decks; the stalled cut then ran to 110 us in 34 s.

conb_1 padding stopped the flow
   Symptom: detail_place ended with DPL-0039, "sky130_fd_sc_hd__ss_100C_1v60/
   sky130_fd_sc_hd__conb_1 did not match any masters" (``flow/run.sh``, first run). Cause: the
   hook passed the Liberty cell's full name, with its library, where set_placement_padding wants
   the LEF master's name. Fix: ``-masters sky130_fd_sc_hd__conb_1``; the flow then ran to the end
   (``signoff sim signoff/needle_guard.toml flow``).

Error-and-noise model
---------------------

Poly resistors silent in .noise
   Symptom: one res_xhigh_po strip of 5.73 x 70.835 um gave 0.046 of its 4kTR noise density at
   1 kHz, and the noise summary listed only its two heads (``signoff sim
   signoff/needle_guard.toml model --corner tt``, run ``strip_noise``). Cause: the kit writes the
   body as a resistor whose value depends on its own voltage, and ngspice gives such a resistor
   no noise. Fix: the model's noise run places across every strip a resistor of the strip's value
   in parallel with its negative, the negative one marked noisy=0. The DC value is unchanged
   (checked to 0.1%) and the strip then gives 1.001 of 4kTR; the bench stops if that check fails.

NaN noise from the ENBL gate
   Symptom: the noise run's summary gave -nan for xenbl.xg1n and xenbl.xg2n (same command).
   Cause: the two series nfet_g5v0d10v5 of enbl_cmp's LOOP_OK gate are fully on in regulation,
   and the kit's thermal noise of such a device is negative. Fix: enbl_cmp is left out of the
   noise run, with 1 pF on LV2 and LV3 for its input gates; the bench stops on any device whose
   share of the noise is negative or not a number.

Brown-out trips from a DC sweep
   Symptom: the falling trip of bor_cmp moved by 0.58 mV per mV of offset at its INN input
   instead of 1 mV, and the sweep through the two dividers took 6 minutes (same command, first
   version of the ``trips`` run). Cause: a DC sweep jumps between the two states of the
   hysteresis near the trip, and the kit's poly model makes each point of the divider sweep slow.
   Fix: the comparator input falls at 1 mV/us in a transient, with the dividers' ratios taken from
   an operating point; the sensitivities are then 4.00 and 2.50 (1 / ratio) and the run takes 1 s.

Brown-out trips read in the wrong state at ff_hot
   Symptom: the model bench stopped at ff_hot with "comparator output never fell in the sweep"
   (``signoff sim signoff/needle_guard.toml model --corner ff_hot``, netlists of commit 50b91cf).
   Cause: the input started 15 mV above V06, inside the hysteresis of the copies with 5 mV at INN,
   and the operating point put them low; the VDD copy's fall at the start of the run would have
   been read as its trip. Fix: the input starts 40 mV above V06, the trips are read from the ramp's
   start, and an output that is not high there stops the bench; tt and ss_cold give the same trips
   as before.

Documents
---------

Statements the runs did not bear out
   Symptom: the datasheet said that ENBL and RST_N rise exactly once on every ramp, but its rows
   enbl_once and rstn_once run the 10 us ramp only, and on the 1 ms ramp ENBL rose twice in 7 of 30
   ff_hot mismatch samples, at VCC under 1.5 V (ramp1ms's enbl_rises, CI run of commit c61f32c); the
   device list left out release's core-oxide nfet_01v8 diode; the vccok deck said that its 2 mV/us
   ramps keep the comparators' delay out of the hysteresis (under 4 mV), which no run measured, and
   vccok_fall's description gave a 10 mV/us ramp; the design review still gave the first cut's ENBL
   mirror (12:3), a removed row (function_mismatch) and figures of older runs. Cause: each statement
   was written for an earlier circuit or bench, or for a wider case than its run. Fix: each now says
   what its run shows: single edges on the 10 us ramp, the 1 ms ramp's double ENBL before VCC_OK
   rises, the diode with its nodes under 1 V, the hysteresis rows read on 2 mV/us ramps with the
   comparators' delay included, and the review's figures from the CI run of commit 7ce279b.

Datasheet table without its sampled rows at a setting
   Symptom: ``doc/datasheet_table.rst`` from the CI run of commit 0e1a768 had no line for the rows
   enbl_ramp10_2v7_mismatch, enbl_ramp10_step10ns_mismatch and enbl_ramp10_3v6_mismatch, and the
   table from the CI run of commit 83fec10 none for the first two, with no error. Cause:
   ``doc/datasheet_table.py`` gathered a sampled row's values by the bare corner name, so values
   read at "ss_cold tmax=20n vdd=3.6" matched no corner and the row gave no line. Fix: one line a
   case, the corner with its settings, and an error where some of a row's values land on no line
   (tests/test_datasheet_table.py); the table was written again from the same run.
