# Design failures

Each failure met while designing Notch-Thermo: what was seen, its cause and the fix. Runs are
`signoff sim signoff/notch.toml BENCH --corner CORNER` unless a note says otherwise.

## notch_core

- **Iref five times too high, falling 26% over 0-100 C (first sizing).** 830 nA at typical. Cause:
  the lv nMOS specific current is about five times the hand estimate, and N4 in moderate inversion
  made Vx/φt fall with temperature on top of the mobility's T^-0.42. Fix: N1/N2 longer, N4 nearer
  weak inversion (w=4u l=6u, K=6), and a PTAT share Vx/Rx through an rppd resistor.
- **Operating point held partly by the start-up.** Iref(T) not monotonic and bgood low. Cause: the
  bias-good sink (two copies of the always-on current) was larger than Iref, so the start-up device
  kept injecting. Fix: the sink is a quarter of the always-on current.
- **Start-up took 3.6 us and overshot to 2.5 uA.** Cause: only vbp was pulled; vbpc waited for the
  nMOS side, so the cascodes opened late. Fix: a second start-up device on vbpc; Iref is final about
  0.6 us after a 1 us ramp.
- **bgood high with Iref zero during the supply ramp.** Cause: the always-on long pMOS's channel
  charge held the sink's gate below 0 V until vdda reached about 0.8 V, while a unit copy leaked into
  the bias-good node. Fix: a 96 fF cmim from vdda to the sink's gate lifts it with the ramp; bgood now
  rises once (1 us ramps at the three corners). The sink is 16% (slow, 0 C) to 42% (fast, 100 C)
  of the final Iref in DC runs, not the 35-55% this note first gave.
- **Sensitivity 24 ns/C at fast, 100 C.** Cause: the Vref diodes (w=10u l=2u) fell to 35 mV each
  and left saturation, so dVref/dT sagged. Fix: l=4u diodes and Cref 4.4 pF. Cost: Vref up to
  474 mV and a longer pulse at slow, 0 C.
- **Ramp leakage 0.42-0.47% of Iref at fast, 100 C.** Cause: a w=0.15u nMOS leaks more than a
  w=0.3u one here (narrow-width effect), and the off steering device leaks too. Fix: Nsw and both
  steering devices w=0.3u l=0.13u: 0.65 nA in all (0.36%; Nsw alone about 0.19%). Still above the
  0.3% design target.
- **Linearity 4.2 C at slow with a flat Iref (row 3 C).** Pulse 13.97 us at 0 C to 9.07 us at
  100 C, bowed above its endpoint line. Cause: Vref bows up by about 0.8% of mid-scale and a
  flattened Iref bows down by about 0.7%; at slow the resistor's corner also tilts Iref by 3%. A
  flat Iref is the wrong target for Cref·Vref/Iref. Fix: a larger PTAT share (Rx 700 um, about 55%
  of the current at Vx) so that Iref rises 4-10% over 0-100 C and cancels Vref's bow. Tried and
  dropped: wider Vref diodes (they leave saturation at fast, 100 C) and a weaker N4.

- **Start-up 2.1-2.7% off at slow with the real comparator as the load.** The first cut's benches
  loaded the core with a stand-in of ten unit copies; the comparator hangs about a hundred unit gates
  on vbp, which moved the loop's dominant pole down. Fix: the comparator biases itself from local
  diodes that the core's nMOS sinks feed; the start-up row reads at most 0.03%.
- **The comparator's bias sinks followed the supply by 10%.** Uncascoded l=6u nMOS sinks in weak
  inversion with their drains at vdda - VSG. Fix: cascoded sinks from an N4/N4cas-like stack (0.4-0.8%
  over 1.08-1.32 V).
- **A bench probe on xcomp.vbp read nothing.** A subcircuit port has no inner node of its own name
  after flattening, so the probe's gate sat on a new floating node. Fix: probes use the outer net
  (ibp).
- **Bias-good's first supply check rose at 0.53 V (fast, 100 C).** A replica of the comparator's
  input branch at 0.75 Iref, and then one at the pair's own density, rose where the comparator's
  threshold at codes 0 and 31 had moved 0.6-4 mV from its value at 1.2 V: at ff/100 C the core's
  own Iref was 5% low there, which no ratio of Iref copies can see. Fix: a denser replica at
  0.95 Iref and a second check of the always-on current I0 (from vdda, not from Iref) against about
  0.2 Iref; bgood rises at 0.87-1.03 V and the threshold there is within 0.25 mV of the one at 1.2 V.
- **Ramp leakage 0.36% of Iref at fast, 100 C.** Fix: the reset switch and the off steering device
  are two minimum-L devices in series each (0.22%).
- **The comparator's bias sinks below VDsat at ff/100 C (R5-3, open).** Schematic operating points
  at five corners over 0-100 C: at ff, 1.32 V, 100 C Ni1-Ni5 (w=4u l=6u, VGS 104 mV, weak inversion)
  have VDS 110 mV against VDsat 141 mV, 29-31 mV short, and so has their diode Nbd at VDS = VGS; the
  copies sit at Nbd's own VDS and carry within 0.2-1.5% of it. Tried and dropped: cascodes eight
  times stronger (w=2u l=2.5u) put the sinks 62 mV above VDsat, but at a VDS above Nbd's they carried
  3.5-10% more than Nbd (4.6% at typical): the kit's lv nMOS leaves a long device's current far from
  flat in VDS. Nbd and the sinks at w=2u l=12u (nearer strong inversion, still at Nbd's VDS) put
  them 23 mV or more above VDsat with the copies within 0.3%, ibc's cascode at 49 mV (ss, 1.08 V,
  0 C) and the comparator's bias settling at 2.5-3.7 us after bgood (1.3-2.8 us before); but the
  conversion bench then stopped on 'timestep too small' at a bench buffer's inner node (xbrun.net1,
  xbstart.net1) at slow 50 C and fast 20 and 50 C, which the unchanged core passes: the solver stall
  of R5-8, moved onto new time points. Left as drawn until that stall is mended.
- **P3c, the diode branch's cascode, below VDsat at 100 C (R5-3, open).** 49 mV short at ff, 1.32 V,
  100 C; 24 mV at sf, 1.08 V, 100 C; 1 mV at typical, 100 C. Cause: the unit main's VSG (308 mV at
  ff/100 C) is less than the main's and the cascode's VDsat together (156 + 138 mV), and the cascode
  bias's shift grows with temperature (the mains' VSD is about 175 mV at 0 C, 220-226 mV at 100 C).
  What it costs: P3's VSD stays within 4.9 mV of its copies' and the copies' currents within 0.05% of
  the diode's (ff/100 C). Tried and dropped (runs with the stronger sink cascodes of the entry
  above, which cost P3c about 10 mV more at ff/100 C): all unit mains l=8u (P3c 11 mV short at ff/100 C, the mains
  only 38-40 mV above VDsat at ff/0 C); a weaker P3c, w=1u l=2u (P3 20 mV above, P3c still 28 mV
  short); P3 as a plain diode (the loop lost its operating point: Iref 83 nA, N3 in triode). A change
  of the mirror's architecture is left to the lead's review.
- **Pulse error 26.4 ns against 25 ns at the crossing sf_cold (sf, 1.2 V, 0 C; not mended).** In
  `make crossings` on the netlists of ebf70f2 the system bench's first conversion read 26.4 ns, its
  second 24.2 ns (23.3 ns on 1e20b91, before the comparator's composite units); count error 0.76.
  The rerun of that deck with the core's and the ramp's nodes saved shows the parts: the line
  through the ramp's 20-80 % points meets the pulse's start 0.52 mV below 0 V (14.6 ns; the ramp
  steps up about 0.3 mV in its first 20 ns, then runs below its mid-ramp slope until about 2 µs),
  and at the crossing the ramp is 0.26 mV (7.3 ns) below that line while Vref rises 1.4 mV in the
  last 300 ns (the comparator's input pair steering). Vref itself sits 9-19 mV low when each
  conversion starts: the ramp's reset (0.45 V to 0 V in under 100 ns), and before the first conversion the
  cal switches, take the pair's input to 0 V, and Vref falls with them (442 to 423 mV at 32.9 µs)
  and recovers in about 2 µs through its diodes, while the next conversion starts 0.4 µs after the
  reset. Not established from these waveforms: how much of the ramp's slow first 2 µs comes from
  that recovery. The row is met at the three CI corners and at the other eleven crossings
  (3.1-22.5 ns); it stands in the pending list with its figure.
- **bgood pulsed high at a low vdda when vdda returned soon after a fast fall to 0 V.** Reported
  from notch_analog runs with vdda falling in 1 µs, off for tens to hundreds of µs and back in 1 µs
  (not a committed bench, and not rerun for this note); on a fast ramp from 0 V bgood can also rise
  before Iref has settled. Cause, from those runs:
  the fall pulls nd0 below vss through Cn0, and it stays there while vdda is off; at the return Nk1
  and Nq are still off, so bgb, low and lowq sit low and the NOR drives bgood high until nd0 comes
  up. Not mended in the circuit: the logic goes back to its bias wait when bgood falls and its
  settle counts from the last rise, and rst_n (low until vdda has reached 1.08 V) is the stated
  guard in the README and the datasheet, no longer a second one.

## notch_comp

- **Delay 212 ns, then 137 ns (target 100 ns).** Cause: first, inverter 1's 150 nA pull-up drove
  inverter 2's large gate through a full swing; then the pair's gm (21 uS) against about 50 fF on
  the first stage's output. Fix: replica-biased inverter 1 at the load's current density, a small
  inverter 2, a tail of 20 unit copies with four R-2R trim ladders (the step stays a ratio), and a
  narrower pair: 85/82/87 ns at typical/slow/fast.
- **Systematic offset 1.5-3.0 mV at mid code.** Cause: inverter 1's replica and the load differed
  in length and finger width, so the replica did not switch at the balanced load voltage. Fix: the
  load is six w=1u l=1.5u fingers and the replica exactly one such finger at the same current per
  finger.
- **Offset spread doubled (sigma 2.0 mV over 10 samples at typical) with the smaller load.** A
  trade-off left open: the trim range still covers every sample seen, with less margin at slow
  (+12.5 mV).

- **Step 10 % over the supply with the core's bias sinks as first wired.** At ss, 0 C the comparator's
  local Iref copies carried 188 nA at 1.08 V and 207 nA at 1.32 V against Iref = 154 nA. Cause: the
  core's l = 6 um nMOS sinks in weak inversion gain about 10 % per 0.1 V of drain voltage, and their
  drains sit at vbp = vdda - VSG. Fix (core): cascoded sinks; step and tail copy at 1.08 V are now 99.3-99.6 %
  of their 1.32 V values at the three corners.
- **A second analysis in one deck loses the logic.** A deck that trims in a first transient and reads
  in a second one got "mismatched XSPICE/co-simulator input counts: 6/0" at the second: ngspice's
  Icarus bridge cannot start the simulation twice in one process, and the run was voided. Fix: the
  cross-condition bench loads a Verilator build of the same shim (ngspice vlnggen), which starts again.
- **Trim step following Iref's tilt.** With Rs of rppd alone the I*R step rose 12 % over 0-100 C
  (Iref +10 %, rppd +1.7 %) while the untrimmed offsets fall in magnitude by 5-10 % over the same
  range; a part with a 3 mV offset trimmed cold read -0.98 mV hot (static sweep, 27 seeds). Fix:
  Rs = rhigh 14.3 kohm + rppd 4.7 kohm in series, so the step falls about 9 % over 0-100 C (0.81,
  0.79, 0.74 mV at 0, 27, 100 C, typical); trimmed at 0 C and read at 100 C, and the reverse, the
  30 seeds stay within -0.60 to +0.60 mV.
- **Comparator bench's operating point lost at slow, 0 C.** With the core biasing the comparator, an
  op or dc analysis started from scratch failed gmin and source stepping and then the transient op
  ("timestep too small" at xcore.p3m); one dc sweep was aborted and its measure read 0 silently.
  Fix: rshunt = 1e12 in the comparator bench (1 pA a volt against 150 nA branches); all ops converge at
  the three corners and the figures move by less than 0.01 %.

- **Trip chattered on the offset bench's slow triangle at slow, 0 C.** After its first rise trip fell
  again 0.11-0.24 us later and rose again, while the 0.5 mV/us input still rose, so the bench
  averaged two crossings on one side. The waveforms showed the cause in the comparator: trip's
  edge, through the Cgd of inverter 2's cascodes, kicked the shared cascode bias vbpc by +32 mV.
  At slow the tail and trim cascodes sit out of saturation (their VSD is 40-50 mV), so the tail
  and cell currents followed vbpc, ts1/ts2 fell by 1.7 mV and o1 dropped 10 mV back through
  inverter 1's threshold. With the trim code fixed and the input ramped at 0.5 mV/us it chattered
  in 11 of 15 cases (codes 10-22, three fixed seeds, up to 11 edges). Fix: a 2 pF cmim from vbpc
  to vss (the kick is 5 mV, one edge in all 15 cases; 1 pF also gave one edge). It goes to vss so
  that vbpc starts low and its diode charges it quickly at power-up.
- **The local bias diodes' cascodes out of saturation at every hot corner.** A diode main at
  VSD = VSG and its cascode need about 0.37 V together at ff, 100 C, where the unit's VSG is
  0.27 V (cascodes 36 mV short). Fix: the diodes have no cascodes. The copies keep their cascodes
  at a fixed VSD, so their ratio to the diodes does not change with the supply (tail and step at
  1.08 V stay 99.2-99.6 % of their 1.32 V values).
- **Unit mains 45-47 mV above VDsat at ff, 1.32 V, 0 C.** Fix: the cascode bias diode l=9u
  (was 8u); the mains keep VSD 0.18-0.24 V, 55 mV or more above VDsat.
- **Tail and trim cascodes out of saturation at slow and sf, 1.08 V, 0 C (closed by the composite
  units below).** The tail's
  drain sits at Vref + VSG of the pair (0.864 V at slow, 0 C), so 0.216 V is left at 1.08 V,
  while a saturated main and a saturated cascode need VDsat 0.12 V + 0.095 V (PSP's floor for a
  wide cascode at 0 C) + 2 x 50 mV = 0.315 V. Tried in single-device runs at ss, 0 C (a unit
  copy against a diode, VSD 0.21 V at 1.08 V against 0.45 V at 1.32 V): without a cascode the
  unit's current at 1.08 V is 98.4 % of its 1.32 V value, against the comparator rows' 99 %; longer
  mains reach 98.9 % (2u/8u), 99.05 % (8u/8u), 99.25 % (4u/16u) and 99.37 % (16u/16u), at 4 to 32
  times the unit's gate area on vbp, whose settling the comp_bias row bounds. A cascode bias of
  the comparator's own cannot help, since the sum above does not fit. The cascodes stay, in
  triode at slow (VSD 34-40 mV at 0 C), with the tail and trim rows met; the headroom run lists them.
- **Load and pair at ff, 1.32 V, 100 C (open).** The pair's VSD and the load diode's VGS add up to
  ts (383 mV); the pair needs VDsat 135 mV + 50 mV and the load 149 mV + 50 mV. Longer loads trade
  one for the other (l = 1.5, 2, 2.5 um: pair 80, 70, 60 mV, load 21, 27, 32 mV above VDsat).
- **The comparator bench's op at slow failed after these changes.** Gmin and source stepping and
  the transient op stopped on "timestep too small" at node ibp at the start of a threshold sweep
  (also with the cap and the restored cal_n alone); more gmin and source steps failed at 18 ops of
  the run, node sets made it worse. Fix: the comparator bench solves with KLU (no .noise there).
  Still open on the same netlists: the startup bench's reference op at slow, 27 C converged to
  -228 nA while its transient settled at 155.7 nA (settle_err_pct printed 100), and one threshold
  sweep of the level bench at typical, 0 C failed (that run gave no value). Both ran clean on the
  previous comparator. KLU, or the bias diode at l=8u, made the startup op converge in a rerun of
  that one case; which threshold sweep of the level bench fails moves with any change of the
  netlist (the cap or the restored cal_n removed), and the thresholds it does find are within
  0.22 mV of their 1.2 V values.

- **Composite current units (R6-2).** Every current unit of the comparator is now one
  self-cascode composite (the w=2u l=4u unit under a w=8u l=0.5u device, both gates on vbp), with no
  cascode bias. `make comp-unit` (one composite copy, drain at the tail's 0.864 V, against four
  composite diodes on the core's ibp sink, 1.08 V against 1.32 V, 0 C) gives the sink 99.54 %, the
  copy's ratio to its diode 99.79 % and the copy 99.33 % at slow, and the same within 0.01 % at slow
  with bcs passives. Other upper devices tried with an ideal 154 nA sink at ss, 0 C (the copy's ratio alone): w=2u l=1u 99.19 %,
  w=4u l=1u 99.59 %, w=8u l=1u 99.81 %, w=16u l=1u 99.91 %; w=8u l=0.5u
  keeps 99.79 % at half the gate area of w=8u l=1u, so the local bias still settles within the
  logic's wait (comp_bias 3.53 us at slow, 0 C, was 2.7 us).
- **The inverters on the w=8u composites slowed the comparator.** With the current units'
  composite on the inverters' pull-ups too, the delay at fast went from 86 to 125 ns and changed
  by 9.5 ns over 1.08-1.32 V (row 10 ns). Cause: the wide upper devices' drains put about 13 fF
  more on out1 and 26 fF more on trip, charged by 2 and 4 Iref. Fix: the inverters' own diode and
  pull-ups take a w=2u l=0.5u upper device (they need no 0.2 % copy): 82.5 ns, 5.9 ns over the
  supply at fast.
- **The old comparator bench's operating point failed at typical too after the change.** With
  the composite units on the extracted core, the op and dc analyses failed gmin and source
  stepping at typical as well as at slow (fast solved). The bench now takes its thresholds from
  transient ramps after a powered-up start (R6-1).

- **The trim did not hold from bgood's rise to 1.32 V over 30 slow samples (R6-4).** The level
  bench reads the threshold at codes 0, 16 and 31 where bgood rises (about 1.03 V at slow, 0 C),
  at 1.2 V and at 1.32 V. Cause: at the rise the tail's composites have VSD = vdda - Vref - VSG of
  the pair, about 0.17 V, at their knee, so the step (I_cell*Rs) is about 1.3 % smaller there than
  at 1.32 V nominal (`make comp-unit` at 1.035 V: sink 99.44 %, copy 99.59 %), and up to 1.8 % in
  a mismatch sample; codes 0 and 31 move the most. Attempts, each on the worst samples of the
  first (seeds 8 and 17, read by rerunning their decks with the comparator swapped in):
  1. w=8u l=0.5u upper device, pair W/L 60: 0.173-0.350 mV over 28 of 30 samples, three above
     0.3 mV (`signoff sim signoff/notch.toml level --corner slow --samples 30` on 047af22 with
     KLU; two samples stopped at the core's node low, see below).
  2. w=16u l=0.5u upper device (copy 99.71 % at 1.035 V): 0.338 to 0.319 and 0.335 to 0.316 mV.
  3. w=16u upper and the pair doubled (W/L 120), whose lower VSG leaves the tail about 20 mV more:
     0.205 and 0.202 mV.
  4. The pair doubled with the w=8u upper device, so the supply level's replica in the core (drawn
     with the w=8u device) still follows the tail: 0.221 and 0.218 mV (9bf8bee). Not kept: the
     doubled pair's input capacitance moved the whole IP's pulse error at slow from 19 to 29 ns,
     against 25. The pair went back to W/L 60 (04ac565).
  Fix: none in the comparator. The row stays unmet with these attempts as its out_of_reach
  records and in the pending list, and the logic trims once more at the first conversion request
  1 ms after ready, when a slow supply ramp has ended (design notes, Logic).
- **The level bench's samples stopped at the core's node low.** With 100 aF from every node,
  trtol=1 and the default solver, 8 of 30 slow samples stopped on 'timestep too small' at node low
  of the supply level (bgood's feedback flips it as vdda crosses the rise, or the supply's ramp to
  the next level ends). KLU mended the two rerun first; one more stopped with KLU until every node
  had 1 fF. Fix: KLU, trtol=1 and cshunt=1e-15 in the level bench alone.

## notch_ctrl, notch_pulse and the co-simulation

- **d_cosim hung at the first output change with a 39-bit output vector.** ngspice spun at t = 0.
  Cause: ngspice's Icarus bridge keeps a port in one 32-bit word; wider ports never finish their
  bit walk. Fix: the shim's output vector is 31 bits (12-bit host count, 4-bit conversion number).
- **'time reversal' errors from the Icarus bridge with long analog steps.** Cause: an output
  produced further back than the d_cosim delay cuts the accepted step behind the Verilog time.
  Fix: the d_cosim delay is 10 ns and the benches that run the logic keep their largest step at it.
- **A d_osc clock lost edges.** Cause: d_osc computes its edges only at analog time points. Fix: the
  clock is one d_nand fed back on itself with 5 ns delays: event driven, exactly 100 MHz.
- **`>` in a .control `let` is output redirection.** The count read-out failed. Fix: `gt`.

## Benches

- **Values lost between analyses.** A `let` vector lives in its analysis' plot. Fix: keep each
  result in a `set` variable at once.
- **A conversion at slow, 80 C stopped on 'timestep too small' at a bench buffer's inner node.**
  abstol 1e-13 and vntol 1e-7 in the conversion and logic benches moved the stall, they did not
  remove it (see below).
- **The operating point at slow, 0 C failed with vdda up (sweeps that started from it).** Fix:
  every conversion bench starts from vdda = 0 and waits 6 us after the 1 us ramp.
- **The startup bench stopped with an ngspice error when bgood never rose** (a generator with its
  start-up devices cut off), so such a fault read as a crash, not as a missed row. Fix: the bgood
  rise times are measured only where bgood rises, and print -1 otherwise; settle_err_pct judges.
- **The system bench's first read-out compared the last latched count with the second pulse.** With
  conv held high the IP converted four times in the run. Fix: each count is read 200 ns after its
  own pulse's fall.
- **The whole-IP rows passed any pulse width.** system.count_error compared the host count with the
  same pulse, so a pulse cut short, started from a charged Cref or ended by a mistrimmed comparator
  still read under 1 count. Cause: the bench had no expectation of its own for the width. Fix: the
  system bench holds each conversion's pulse against Cref·Vref/Iref + t_d from the run's own Vref
  (where the ramp meets it), ramp slope (Cref from a calibration cap) and comparator delay
  (system.pulse_error_ns), compares the first conversion after the trim with the next one
  (system.repeat_ns) and prints the delay (system.delay_ns). A discharge switch drawn with l=13u
  (planted fault) fails the repeat row at every corner (1.3-5.8 us).
- **The ramp started with a 0.5-1.7 mV step.** Seen by the new pulse check on commit 7a34b60: the
  pulse was 10-41 ns short of Vref/slope + t_d (typical 28 ns, slow 40 ns, fast 9 ns) while the
  current change over the ramp was 0.1-0.2 % and Cref was empty to about 1 uV; the mid-ramp line met
  the pulse's start at +1.2 mV (typical), +1.7 mV (slow), +0.5 mV (fast). Fix (core, d8bff92): the
  charging current idles into vss; the step is now -0.06 to -0.5 mV and the pulse error 2-23 ns at
  the corners and crossings.
- **Conversions stop on 'timestep too small' at a node held at a rail (R3-6).** First seen at node
  cal (fs, 1.32 V, bcs, 0 C, abstol 1e-13, vntol 1e-7); in sweeps of the conversion bench over 13
  corners and 0-100 C it also hit run, start and the bench buffers' inner node xbrun.net1, 1-3 of
  about 140 conversions a sweep. Mechanism seen at cal: when the pulse ends, Nsw empties Cref in
  about 100 ns and the falling ramp couples through the ramp switches' gates (xs1a, xs1b) into cal_n,
  which only the comparator's weak entry pMOS holds; cal_n dips 2 mV and kicks cal (3 fF before the
  wire estimate, held at 0 V by the buffer's nMOS) across zero by about 10 uV. At run the and2 of
  notch_pulse kicks its input by about 3 mV when trip resets it. Every setting tried (node tolerance
  0.1, 1 and 10 uV, KLU, gmin 1e-10, rshunt 1e12, trap, bypass 0, inverters in place of the bench
  buffers, 100 kohm bench loads) converges at the cases it was tried on and fails at others. Turning
  the kit's gate current off (a copy of the model, diagnosis only) converged one case, as did every
  other change, so the cause is not established. The benches now use one setting everywhere (gear,
  reltol 1e-4, default tolerances, in bench/convert_fixture.sp and each logic deck); the stall stays
  open and shows as a run that gives no value, never as a passing figure.
- **The offset bench averaged two crossings on one side of its triangle** when trip chattered
  (see notch_comp). Fix: it counts trip's edges on each side of each triangle's peak, prints them
  (offset.edges_max, its own row) and gives no threshold unless each side has exactly one edge;
  after the trim it reads the last rise and the last fall.
- **The stall at a rail-held node, mechanism at cal.** The comparator's ramp switches now take
  their gates from a restored cal_n (a third inverter on vdda), so the ramp's fall no longer moves
  the weak entry node. Not yet run over the conversion sweeps that showed 1-3 stalls in 140.
- **A 1 ms supply ramp with the logic running took over 15 min of CPU.** The d_cosim bridges need
  the analog step to follow the clock (with 1 us steps the host counted 874 for a 10.1 us pulse).
  Fix: the recorded ramp bench stops the clock while the logic has nothing to do (before rst_n or
  bgood, and in ready with conv low), makes each rising clock edge an analog breakpoint while it
  runs, and stops after the judged conversion: 50-90 s a run.
- **The start-up fault moved nothing in the simulated core (R5-2).** It patched the schematic alone,
  while the sign-off simulates the core extracted from its layout; the startup row failed only on
  "nodeset on non-existent node" for the bench's probes on vbp and vbpc. Fix: the slip is drawn in
  the layout script too and built; the startup bench reads Iref as the current that the core's ibc
  port sinks, and keeps no probe or nodeset on the core's inner nets. Under the fault, at slow, 0 C,
  Iref was 0.14 nA 5 us after the ramp against 154 nA started, and bgood rose at 20.8 us.
- **Two of 30 slow mismatch samples voided the level bench (R5-6).** In samples 7 and 25 the
  comparator's threshold at code 0 lay outside the static sweep of Vref +-20 mV, so its crossing
  measure failed and the run stopped on an undefined value. Fix: the sweep covers Vref +-50 mV, and a
  threshold with no crossing leaves no dvth figure (the run's other figures stand).
- **A stall in the model's conversion under the fault rx_drawn_in_rhigh (R5-8).** Symptom: in the
  first sign-off run of the merged branches the conversion at 60 C (typical) stopped at 15.57 us on
  'timestep too small, trouble with node xbrun.net1', the inner node of the bench's kit buffer on
  run, as trip ended the pulse; the fault's row gave no value instead of failing. Cause: the kit
  cells' inner nodes carry no capacitance in the kit's netlists, and a kick on one held at a rail
  left Newton with a near-singular matrix. Fix: 10 aF from every node to ground
  (``.option cshunt=1e-17``) in every transient bench and model deck; the same deck then finished
  (pulse 8.467 us).
- **The comparator bench's operating points at slow fail on the merged netlists.** Symptom:
  in the same run the comparator bench at slow (ss, 1.08 V, 0 C) failed gmin and source stepping at
  node ibp in the fine threshold sweeps and the tail-current operating points, though the
  comparator's own branch had passed with KLU. Tried on copies of the run: without KLU, fine sweeps
  starting 3 mV below the threshold, and nodesets on the ports ibp, ibc, vref and bgood; each
  still failed one to nine operating points at slow, while typical and fast solved. Fix: the
  bench takes its thresholds and currents from transients after a powered-up start (R6-1).
- **The whole IP stalled again at a kit buffer's inner node.** With the composite comparator the
  system bench at slow, mismatch sample 2, stopped on 'timestep too small' at xbrun.net1 (the run
  buffer's inner node) at 51.84 us, as run fell after the second conversion; its figures up to there
  were normal. The same deck with 100 aF from every node (cshunt 1e-16, was 10 aF) ran to its end
  with the pulse 1.8 ns and pulse_error_ns 6 ps away from the stalled run's. Fix: cshunt 1e-16 in
  every transient bench and in the model's core and delay decks, still well below the real wiring
  of a kit cell's inner node.
- **The level rise's 30 mismatch samples cost 55 minutes of CPU.** The full level bench (the ramp up
  and down, six threshold sweeps) took about 110 s a run. Fix: the mismatch row runs the way up
  alone (rise_only = 1), about 10 s a run.

- **The supply level's replica after the composite change (R6-2).** XPl/XPlc became the tail's
  composite (XPl under XPlu, w=8u l=0.5u, gate on vbp). It carries 0.94-0.95 Iref against the
  cascoded unit's 1.00 (a scratch copy of the level deck with current probes, schematic core), but
  at the rise XNlm sinks about 1.15 times XNl's current, so the branch meets the pull-ups at
  0.81-0.85 Iref and the pull-ups stay as they were. The rise moved from 0.881-1.031 to
  0.884-1.035 V over the corners, and over 30 slow samples from 1.0168-1.0449 to 1.0180-1.0485 V
  (met, 1.5 mV from the limit; the samples are drawn afresh since the device list changed).
- **level_trim with no value at fast, 0 C after the replica's change.** Cause: the level bench's
  operating point at 1.2 V failed gmin and source stepping, and ngspice's transient op started from
  the supply PWL's value at 0 s (vdda = 0), so it returned a dead core (vref 0.121 V against the
  live 0.332 V); the threshold sweep, centred on that vref, found no crossing. With the PWL held at
  the supply for the sweeps (a scratch copy), 0.0901 mV. Fix: the level bench takes its thresholds
  from triangles after the slow ramp (R6-4).
- **A time reversal in the offset bench at slow, sample 3.** In the clean clone's CI run of
  b704e6d the Icarus bridge reported 'time reversal (44.9607 us -> 44.9562 us)' near the end of the
  trim, and the run gave no figure for offset_corners, offset_edges and offset_edges_slow. Cause:
  the offset decks had taken a 50 ns largest step to save time, five times the d_cosim delay, while
  the clock ran. The same deck with 10 ns ran clean (before -0.4968 mV, after 0.5068 mV, within
  0.2 uV of the broken run's figures). Fix: 10 ns in the offset bench, and KLU there, which gives a
  slow run in 36 s instead of 49 s with the same figures. offset_cross keeps 50 ns: its Verilator
  build of the logic has no time of its own (no --timing) and is only evaluated at each input
  change.
- **Three of 30 slow level_trim_mismatch samples stopped at the core's node low.** In the same run
  samples 17, 18 and 25 stopped on 'timestep too small' at xc.low (58 to 219 us) with the
  thresholds' runs at a 200 ns largest step. With 50 ns all three ran (0.336, 0.230 and 0.283 mV),
  and samples 1 and 8 gave the same figures as with 200 ns (0.1734 and 0.3384 mV) in 20-26 s more a
  run; but in the CI run of 983ae7f six other samples (5 among them, at 219 us) stopped at the same
  node. Not mended: the bench is back at 200 ns, the row is unmet anyway (out of reach, in the
  pending list), and its pending row says that three samples give no value.
- **The model's comparator noise deck found no operating point, or the wrong one.** In the CI run
  of b704e6d the operating point 2 mV below the threshold, for the ac and noise analyses, came out
  NaN at every node at typical, 0 C; in the run of 983ae7f (pivtol=1e-15, pivrel=1e-5, which mended
  that point) the fault rx_drawn_in_rhigh's model run at slow found no operating point at all, so
  the fault was not judged. Reading copies of the decks: 2 mV below the threshold read on the ramp
  the composite comparator has two DC solutions, the first stage linear (gain about 21) or steered
  over (gain 0.009), and which one ngspice found moved with the pivots and with the point (typical,
  0 C: 21.2 with one pivot setting, 0.009 with another; 0.009 at 1.5 mV below). The transient
  operating point (optran with a supply ramp) landed on the steered branch. Fix: the point is 1 mV
  below the ramp's threshold (which is itself about 1 mV late), default pivots: the linear branch in
  all 18 runs tried (three corners, 0, 50 and 100 C, with and without the fault), gain 16.4-22.4;
  the model's bench now rejects a gain under 5.
- **The headroom deck found no operating point at the comparator's threshold at slow.** On the
  netlists of c57d681 (the comparator's composite units), `make headroom` stopped at ss, 1.08 V,
  0 C: the coarse DC sweep found the threshold (0.30 mV), but the fine sweep's first point 0.4 mV
  below it and the final operating point at it failed gmin and source stepping, and the run read
  trip at 0.01 V. Fix: the deck closes a loop around the comparator for its one operating point
  (vx = vdda/2 - trip), and takes the threshold from a ±2 mV triangle in a transient after it
  opens the loop, which the script holds within 0.1 mV of the operating point's. Unbounded, that
  loop also settled at vx near -vdda/2 (inp below 0 V) with trip high at 9 of the 15 corner and
  temperature points; bounded at ±10 mV by a tanh it solves at all 15, 0.03-0.065 mV from the
  transient's threshold.

## Layout of notch_core

- cap_cmim top plate open in LVS. Symptom: "port ramp lacks 1 cap_cmim top plate", each MIM's top
  plate a net of its own. Cause: Magic joins a TopMetal1 wire to the plate only where the wire
  reaches over the plate's Vmim array; a tab that only touches the PCell's TopMetal1 rim (which
  overhangs the MIM by 0.04 um) stays apart for every size but 10 um. Fix: the TopMetal1 tab runs
  2 um into the plate.
- rppd 2.2% long in LVS. Symptom: XRx L=715.34 in the layout, 700 in the schematic. Cause: Magic
  counts each bend of the PCell's meander as 1.18 um (w=0.5u, ps=0.18u) on top of the stripes.
  Fix: 14 stripes of 48.9 um (b=13), so stripes plus 13 bends extract as 699.9 um.
- LU.a in signoff's deck (the kit's maximal one). Symptom: P+ of the mirror halves and the middle
  of XPon (l=40u) more than 20 um from an ntap. Fix: a well tap after every third copy of the
  mirror array (symmetric), and an ntap over the middle of XPon.
- Minimum area of Metal2/3/4 (0.144 um^2) and the 5 nm grid. Symptom: M2.d at stacked pin vias,
  M3.d on a one-track spine, M4.d in 1x1 via_stack PCells, offgrid vias on kit-cell pins.
  Fix: 0.3 x 0.5 um pads where a pad stands alone, spines at least 1 um long, 2x2 via_stacks to
  the MIM plates, every coordinate snapped to 5 nm.
- **N3 drawn as six N4 fingers halved Iref on the extracted core.** The kit model gives a 4u nMOS
  finger about 41 mV more VGS than a 24u one at the same density, and the schematic's Vx of 94 mV
  counts on that. Fix: N3, N3c and the Vref diodes are drawn as single fingers, as in the schematic,
  beside N4 with dummies.
- Startup row void at typical 0 C on the extracted core. Symptom: "Timestep too small ... trouble
  with node xc.bgb" at 1.11 us, just as bgood rose (the other eight runs met the row). Cause:
  bgood's Metal2 track in the mirror's gate channel ran about 115 um beside vbpc's (18.6 fF; 15.7 fF
  in the first drawing already), so bgood's rise kicked the cascode bias vbpc by 90 mV and fed
  back through the mirror into bgn/bgb while the NOR switched. Fix: the channels and spines put
  logic nets (bgood, bgb, en, enb, ramp_en) last, behind the supply track; bgood now couples only
  to vdda/vss/en, vbpc stays within 0.3 mV during the rise, and all nine runs meet the row.
- Kit nor3_1 pins B and C are 0.48 um apart: two stacked Via1/Via2 pads with Metal3 risers break
  M2/M3 spacing (0.19 < 0.21). Fix: the cut alone on the pin's Metal1 and 0.2 um Metal2 paths
  leaving the cell (C to the right, B down and right) to risers beyond the cell.
- Two layout builds at once broke each other. Symptom: a clean clone's `signoff run` built the
  two layout faults in parallel and one ended in FileNotFoundError on the kit's
  via_stack_code_pre.py, so the faults item was an ERROR. Cause: the kit's PCell library writes and
  deletes files of fixed names in the temp folder when it is imported. Fix: layout/notch_core.py
  makes its own temp folder before the import and removes it at exit, writes GDS without time
  stamps, and `make layout-parallel` (in make test) runs four builds at once into separate
  folders and compares their GDS.

## Layout of notch_comp

- **LVS: "the schematic holds ideal elements, which can't be drawn: cw_out1".** The schematic
  carries the 3 fF wire estimate of out1 as a plain capacitor. The layout was checked against the
  schematic less that line; the estimate leaves the schematic in the change that gives notch_comp
  its layout in both configurations.
- **With the first layout's extraction in the whole IP the comparator's delay read 228-246 ns
  against 200 ns** (CI run of d678b6c: pulse_delay 238.8-246.3 ns at the three corners,
  system_mismatch_delay 227.8-240.9 ns; pulse_delay 97-109 ns on the schematic). The extracted
  netlist gives o1 53.8 fF, d1 52.8 fF, out1 45.0 fF and trip 44.4 fF against the schematic's 3 fF
  on out1, and ts1 157 fF and ts2 263 fF (the pair's six wells on each, the trim switches' drains
  and their tracks): every net of two rows runs a Metal2 track from the spines across its row and a
  Metal3 spine between rows. That the stages' currents of a few hundred nA slewing those nodes
  make the delay is an inference from the capacitances: those runs' waveforms were not read. The
  comparator bench gave no figure ('argument out of range for divide'): it reads inner nets and
  device currents that the extraction renames. Not mended: the layout leaves the sign-off (pending
  list) until the signal path is drawn as local wiring.
- **The comparator's layout fault, tried.** With the l3 cell's drains on ts1 in the layout and the
  schematic, the offset after the start-up trim read -3.75 to 0.37 mV over the 30 samples (eight
  outside ±1 mV, one sample beyond the ±4 mV triangle): the offset row caught it in 74 s.
- **LVS: 165 pMOS in the layout against 145 in the schematic.** The dummy units were drawn as
  strapped pairs like the real ones, so each pair's middle node floated and LVS counted both
  fingers. Fix: a dummy unit is two fingers apart, every terminal on vdda.
- **DRC LU.a, 20 errors in the ladder rows.** Four-finger legs (about 15 µm each) put pMOS
  diffusion more than 20 µm from the nearest well tap. Fix: a tap after each leg and its series
  unit.
- Rs at the bottom of the passives' row left 40 µm Metal1 risers on ts1, tsm and ts2 up to their
  channel. Fix: Rs at the top of that row.

## The model

- First agreement 0.7-0.8% off at typical, 27 C (model 10.18 µs, transistors 10.27 µs). Two causes.
  Vref where the ramp meets it was 1.9 mV above its DC value (the comparator's kickback into Cv as
  its pair swings), 54 ns of ramp. And the delay run drove the comparator's input from a stiff
  source with trip loaded by one inverter, where the IP has Cref and the synchroniser's inverter
  with 20 fF of wire: 96 ns against 113 ns. Fix: the delay run charges a capacitor of the measured
  node capacitance (less the comparator's own input) with the measured net current, carries the
  IP's loads on trip and bgood, and reports Vref at the crossing; agreement 0.03% (typical),
  0.35% (slow), 0.07% (fast).
- The delay run's operating point failed at typical, 50 C ("timestep too small" in the transient's
  op, gmin and source stepping both failed) with the supply held at its value. Fix: the supply
  ramps from 0 V as in the whole IP's benches, and the conversion starts at 12.1 µs.
- The delay run's input floated to 0.51 V at the operating point (a capacitor with only 1 TΩ to
  ground), so trip was high, the flip-flop never set and no measure had a value. Fix: the bench
  holds that capacitor at 0 V through a switch that opens at the start edge, as the core's Nsw does.
- **Crossing times moved with the time step (R5-7).** With the 10 ns step the conversion's pulse was
  5 ns shorter at slow, 0 C (15 500 against 15 505 ns) and 6-8 ns shorter at fast, 100 C (3 972 against
  3 978 ns at 5 ns, 3 980.5 ns at 1 ns) than with smaller steps, while the ramp's own 20-80 % times did
  not move. Cause: ngspice's truncation-error control (trtol = 7 by default) let the steps stay long
  while the comparator switched; the measure itself interpolates. Fix: trtol = 1 in the conversion
  fixture, the system bench and the model's delay and noise runs: the figures move by at most 0.2 ns
  when the step halves (doc/crossings.md), at the same run time.
- **The model records took a mismatch seed's values for a failed nominal run (R5-7).** A row whose
  nominal run had failed showed the first seed's dt and slope as its own. Fix: each row is one corner,
  core and kind, from its own runs only; a failed run is listed as failed with the bench's message.
- A measure's error was missed: ngspice printed "Error: indexing a scalar" after a "Reference value"
  on the same line, and the run checker only looked at line starts. Fix: any "error:" in a line, and
  "aborted" or "not available", fails the run.
- **The model's delay run read Vref 1 nV and a 21.7 µs delay** (`make model-records` on ebf70f2:
  slow, extracted core, mismatch sample 1, 100 C; the run then stopped on "Vref outside the levels
  run"). Cause: the crossing of the input ramp with Vref was measured from time 0, and while vdda
  came up inp and vref, both near 0 V, crossed each other first. Fix: the crossing is the first
  upward one after the pulse rose; that run then read Vref 300.3 mV and 125.7 ns, and its corner's
  three samples all gave their figures.
- **The model's comparator noise run found no operating point for two slow mismatch samples**
  (`make model-records` on ebf70f2: slow, schematic core, samples 1 and 2, 0 C; not mended). In
  sample 1 the first operating point, with the comparator at rest 0.2 V below Vref, failed gmin
  stepping, source stepping and the transient operating point, and the threshold ramp gave no
  crossing; in sample 2 the threshold was read (-0.31 mV) but the operating point 1 mV below it
  failed the same way and the gain read 0.0003. The third sample and every other run of the
  records solve. The two runs give no figure in the model's records, and they stand in the pending list.

## The logic's bench and flow

- The reset test flagged every clock as unknown while the outputs held no x or z: in Icarus 13,
  `$isunknown` of a concatenation of variables returns 1 even when every bit is known. Fix: the
  outputs are gathered on a net vector; a case checks that the expression does see x before reset.
- Edge times read one step late in the bench (the watchdog case printed run high for -1867 clocks):
  a wait on a level woke at the same time step as the always block that stores the edge's time, and
  ran first. Fix: the wait adds 1 ps after the condition is met.
- Case details claimed a result: on the planted fault a failing case still printed "error kept over
  the re-trim". Fix: each detail prints the levels it saw, never the expected result.
- The first per-corner OpenSTA session warned of 4 input ports without an input delay and 3
  unconstrained endpoints (the first synchroniser stages), although the asynchronous inputs had a
  max-delay exception: such an exception from a port with no input delay leaves the port unclocked.
  Fix: rst_n, trip, pulse and bgood take a 0 ns input delay as a start point only; the max delay
  and the false hold path still govern them, and flow/run.py fails if check_setup is not clean.
- The stock flow places fill cells after detailed routing, so the route's DRC count was of a layout
  without its fill. Fix: flow/pre_drt.tcl places the fill (no decaps) before detailed routing.
- The comparator's noise run did not find its threshold at every corner and seed: the operating
  point with the input 30 mV below Vref failed at slow in some seeds; a start 0.5 V below Vref put
  inp below 0 V, where the cal switch conducts and trip read high; a DC sweep from 0.2 V below
  failed at the switching point with the Rx fault at slow, 0 C, and a second, finer sweep from a
  fresh operating point beside the threshold landed on the comparator's other state. Fix: the run
  starts 0.2 V below Vref and takes the threshold from a 10 mV/µs transient ramp (about 1 mV late),
  then solves the noise's operating point 2 mV below it; the seeds and the fault case that had
  failed all give a value.
- The noise run found no trip crossing at typical on the schematic core and for the typical seeds
  on the extracted core (`make model-records` at 041904f; R5-7). Cause: its input was an ideal
  follower inp = Vref + vx, and the cal switch conducts once inp is below 0 V, so the follower and
  the switch closed a loop with a second operating point: at typical on the schematic, 0 C, the
  operating point sat at vref = -0.95 V and the 24 us ramp of vx never brought trip across. Fix: the
  follower is bounded at 50 mV (inp is far above it in operation), which leaves the loop no such
  point; the run gives Vref 400.9 mV and its threshold there as on the extracted core.
- **The model's linearity read 1.22 C at slow where the transistors read 1.44 C (R5-7).** The
  model's 0 C point was 15 ns longer than the transistors' (slow, extracted), its 50 and 100 C points
  3 ns shorter, which tilted its endpoint line. Cause: the ramp node's C(V) came from a ramp driven
  through Vref, so the levels above Vref carried the comparator's input charge as it switched (about
  2 % more C at 0.5 V, 15-45 mV above Vref at slow, 0 C), and the interpolation between the 0.1 V
  levels carried part of it below Vref: 17 ns of ramp at slow, 0 C, 2 ns at 100 C. The transistor
  runs' 5-8 ns step error (above) added to the gap. Fix: C(V) on 10 mV levels, and above Vref the
  value of the last level below it (t_ramp integrates only up to the crossing); trtol = 1 in the
  transistor runs, which now use the linearity row's times. Model against transistors at the eleven
  10 C points: within -2.5 to -1 ns at slow (was +15 to -3 ns); linearity 1.334 C (model, every
  degree) against 1.334 C (transistors, 10 C steps).
- The model's block runs set nodesets on the core's inner nets (vg4, vcn, vbp, bgn). Under a drawn
  fault the extracted core keeps only its labelled nets, so such a run would fail on the nodeset
  rather than on what the fault does. Cause: the nodesets were a first guess kept from the first
  cut. Fix: no nodeset; the operating points find the live generator from scratch at the corners
  tried (Vref equal to the conversion bench's within 0.1 mV), and a run whose ramp current at 0 V is
  below 10 nA fails as a generator that did not start.
