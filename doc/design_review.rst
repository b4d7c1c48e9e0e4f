Notch-Thermo design review
==========================

The plan was reviewed once before any design work, by readers who had no part in it and got only
the requirements and the plan; a second reading of the plan added four cases (R2-1 to R2-4). Each
finding below is the project's own summary: the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. "Covered by" names a row of ``signoff run`` or a
bench; where the cover is not built yet, the item stands in the pending list (``signoff/pending``)
and is said to be not built.

First review (DR-1 to DR-10)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - Iref from an nMOS specific current alone falls about 12% from 0 to 100 C (the kit's lv nMOS
       mobility exponent), so the pulse bows about 4-5 C from the endpoint line and the least
       sensitivity moves to the cold end.
     - serious
     - A PTAT share Vx/Rx (kit rppd) added to the nMOS specific current. Flattening Iref alone
       left 4.2 C at the slow corner, because Vref bows the other way; the share is now set so that
       Iref rises 4-10% over 0-100 C and cancels Vref's bow (the design target of 1% flatness is
       dropped for the linearity it served). S printed at 0 C as well as at 100 C.
     - linearity bench (Vref and Iref at each temperature, S at 0 and 100 C, error_c): row
       linearity at every corner (on the schematic until the core is drawn).
   * - DR-2
     - The first start after trim is lost (the comparator still trips high from cal while start
       arrives); run and start on one edge break the flip-flop's recovery; a ramp that never trips
       hangs the sequencer.
     - serious
     - notch_ctrl raises run at least one clock before start, starts only after the synchronised
       trip reads low for two clocks, requires the pulse to rise within 4 clocks, drops run on a
       2048-clock watchdog with an error flag.
     - system bench with conv held high from power-up (rows function_typ, function); the logic's
       bench (row logic): cases conv_held_from_reset, conv_held_first_pulse, trip_high_at_start,
       trip_never_rising, trip_stuck_high_arm and missed_pulse_rise.
   * - DR-3
     - A self-biased tail makes the trim step and the delay follow the supply (about 2x over
       1.08-1.32 V): a part trimmed at low supply keeps several mV at high supply.
     - serious
     - Tail from vbp (copies of Iref); each trim cell a binary fraction of the tail, so the step is
       set by a ratio; the replica sets only the inverters' trip point.
     - offset bench (step per code, after_mv) at 27 C over 30 samples and at every corner over 3
       samples (own row offset_corners); the recorded run trimmed at 1.08 V and read at 1.32 V is
       not built yet (pending).
   * - DR-4
     - An SAR with one-sided cells leaves up to one whole step, and a 1.28 us bit is shorter than
       the comparator's decision from saturation.
     - serious
     - Steered binary cells with a half-step shift that acts only during cal (R2-3); T_bit = 256
       clocks from the decision time at the slow corner.
     - offset bench (code and residual per seed) in rows offset and offset_corners; comparator
       bench (decision time) at three corners.
   * - DR-5
     - The mirror keeps sourcing Iref while Cref is held, so the ramp rests at Iref*R_on; a long-L
       reset switch leaks more than a minimum-L one in this kit.
     - serious
     - Charging current steered to a dump node while ramp_en is low; Nsw minimum L and narrow.
     - convert bench (rest level, window) at every corner and temperature.
   * - DR-6
     - The domain-entry inverter would invert the flip-flop's Q_N and hold Nsw on during the
       conversion.
     - moderate
     - The core takes ramp_en = Q; its vdda inverter drives Nsw with the inverse.
     - convert and system benches at typical.
   * - DR-7
     - The logic cannot see vdda: with vddd up and vdda slow, the trim is decided on a dead
       comparator; a dip after ready goes unseen.
     - moderate
     - bgood from the core (a copy of Iref against a small sink); the logic waits for it, and
       losing it clears ready and re-trims. Port rule (R2-1): rst_n low until vdda reaches 1.08 V.
     - system bench at every corner; the recorded runs with vdda 100 us after vddd and with dips
       after ready and during a conversion (make records, doc/crossings.md); the logic's bench
       (row logic): cases bgood_after_vdda and bgood_lost_*.
   * - DR-8
     - At the row's 45 degrees of phase margin the generator settles too slowly for 1% in 5 us.
     - moderate
     - Design for 70 degrees or a crossover above 2 Mrad/s.
     - loop bench (rows stability at 0 and 100 C) and startup bench (row startup).
   * - DR-9
     - The supply sensitivities of Vref and Iref add up to 1.6-2.2 C before the rest of the budget.
     - moderate
     - Budget eps(Vref) + eps(Iref) <= 0.5%; delay change <= 10 ns; rest level removed (DR-5).
     - supply bench (row supply at every corner's process, 27 C).
   * - DR-10
     - The rows need more runs than the CI budget allows at the 3 minute cap.
     - moderate
     - The whole-circuit grid is cut to the typical-alone function row plus the function row at the
       three corners; sweeps start from the live operating point where the start-up is not the
       subject.
     - CI wall time and each bench's CPU time at the slow corner, recorded in the README.

Second reading of the plan (R2-1 to R2-4)
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R2-1
     - vdda rising over 1 ms with rst_n high: bgood rises near 0.7 V, so the whole trim is decided
       while the comparator has no headroom, and the code is kept.
     - serious
     - Port rule, stated in the README's integration notes: rst_n stays low until vdda has reached
       1.08 V, also after a dip (the SoC's power-on reset of the analog supply). bgood does not
       detect the level in this cut.
     - the recorded system runs with a 1 ms vdda ramp, rst_n released at 1.08 V and at 2 us, at
       the three corners (make records, doc/crossings.md); bgood now includes the supply level
       (rows level_on, level_hysteresis, level_trim).
   * - R2-2
     - The function rows compare the host count with the pulse only: a failed trim, no pulse at
       all (0 against 0) or an error flag would still pass.
     - serious
     - The system bench prints count_error = 9999 unless ready rises, error stays low and both
       conversions give a pulse; the trim is held to 1 mV at every corner by the own row
       offset_corners.
     - system bench (rows function_typ and function); offset bench (row offset_corners).
   * - R2-3
     - A fixed half-step current is nulled by the search with the rest of the offset, leaving a
       one-sided residual of up to one step (about 1.2 mV after a power-up at 100 C).
     - serious
     - The half-step shift acts only while cal is high and lowers the threshold by half a step
       there; the SAR keeps a bit when trip reads high, so the residual in conversion is within
       half a step either side.
     - offset bench at every corner (row offset_corners, fast corner at 100 C).
   * - R2-4
     - The start-up row passes when the generator never starts (leakage at 6 us equals leakage at
       40 us).
     - serious
     - The startup bench takes its reference Iref from a separate operating point of the started
       circuit and reports the larger of the errors at 5 us after the ramp and at 40 us, as an
       absolute value; a reference below 10 nA gives 100%.
     - startup bench (row startup at every corner, 0/27/100 C); planted fault
       startup_gates_on_vdda (the start-up devices' gates on the wrong net), which the row must
       catch.

Review of the first cut (R3-1 to R3-10)
---------------------------------------

The first cut was read as at a design review, with short runs on a copy at the three corners, at
crossings, with other fixed seeds and with a 1 ms supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R3-1
     - startup, loop and core loaded the core with a stand-in of 10 unit copies; the real
       comparator hangs about 100 unit gates on vbp, and with it the start-up row gave 2.1-2.7% at
       slow, 1.64% at typical 100 C and 1.12% at fast 100 C.
     - serious
     - vbp and vbpc drive only the core's own copies. The core sinks the comparator's bias
       (cascoded nMOS copies of an N4/N4cas stack fed by one unit copy: 4 Iref on ibp, Iref on ibc)
       from local diodes inside the comparator. Every bench loads the core with the real
       comparator and the wire estimates.
     - row startup (at most 0.02% at every corner, 0/27/100 C); own row comp_bias (the comparator's
       bias within 1% before the logic's settling time ends); row stability with the real load.
   * - R3-2
     - No wire capacitance on any net between or across blocks.
     - serious
     - Wire estimates (route length times 0.1 fF/um of Metal2, from the kit's extraction data) on
       every net between blocks in ``netlist/notch_wires.sp``, which notch_analog and the benches
       that wire blocks themselves instantiate; the comparator's out1 inside its netlist. The core's
       own nets take their capacitance from its extraction.
     - every bench that includes notch_analog or notch_wires.
   * - R3-3
     - system.count_error compared the host count with the same pulse, so any width passed.
     - serious
     - The system bench holds each conversion's pulse against Cref·Vref/Iref + t_d from its own run (Vref where the ramp meets it, the ramp's slope with Cref from the calibration cap, the delay from the ramp meeting Vref to trip), compares the first conversion after the trim with the next, and bounds the delay. Limits from the budgets: 25 ns, 5 ns and 200 ns.
     - own rows pulse_crossing (named pulse_expected until R5-4), pulse_repeat and pulse_delay at every corner, system_mismatch and system_mismatch_delay over three fixed seeds a corner; planted fault discharge_switch_long (upper reset device drawn and netlisted with l=13u; the fault's build redraws the core) fails pulse_repeat on the extracted core (3.1 us at typical). The check found the ramp's starting step of 0.5-1.7 mV, mended in the core (the idle charging current goes to vss).
   * - R3-4
     - Bias lost during a conversion cut the pulse with error unchanged; with conv held high error
       was cleared one conversion later.
     - serious
     - error describes the last conversion: set when it is cut by bias loss, a missed rise or the watchdog, kept until the next conversion ends normally, never cleared when conv is accepted.
     - recorded runs with a dip to 0.5 V after ready and during a conversion at the three corners (doc/crossings.md); the logic's bench (row logic): cases bgood_lost_converting, bgood_lost_arming, bgood_lost_keeps_error, error_kept_until_good_end, and the planted fault bias_loss_clears_error (error cleared on bias loss) fails that row.
   * - R3-5
     - The trim step was (I_cell/I_tail)·2nφt, proportional to absolute temperature, while the
       offset it cancels is flat: a sample trimmed at 27 C read -1.10 mV at 100 C.
     - serious
     - The tail is split into two halves on sources joined by Rs, and the binary cells are steered into the sources, so a cell moves the threshold by I_cell·Rs with no φt in it. Rs is rhigh and rppd in series, so the step falls about 9% over 0-100 C and follows the untrimmed offsets, which shrink 5-10% over the range (with rppd alone a 3 mV part trimmed cold read -0.98 mV hot).
     - own rows offset_cross_hot and offset_cross_cold (30 samples at typical: trimmed by the logic at 0 C and read at 100 C with that code, and the reverse; -0.48 to +0.41 mV and -0.60 to +0.60 mV on the schematic); rows offset and offset_corners.
   * - R3-6
     - convert at fs, 1.32 V, bcs passives, 0 C stopped with 'timestep too small' at node cal on the
       trip edge.
     - serious
     - Not solved. The mechanism at cal was found (the falling ramp couples through the ramp switches' gates into cal_n, which only a weak pMOS holds, and kicks cal, a small node held at 0 V, across zero); the same stall hits run, start and a bench buffer's inner node in 1-3 of about 140 conversions a 0-100 C sweep. Every solver setting tried moved the stall rather than removing it, so the benches now share one setting (gear, reltol 1e-4, default tolerances), and the 12 fF wire estimate on cal is in the netlist. The comparator's ramp switches could take their gate from a restored node; not done yet.
     - every bench at the three corners and the twelve crossings (doc/crossings.md); a stalled run gives no value and fails its row, never passes.
   * - R3-7
     - loop printed pm_deg = 180 for a dead generator or a probe on the wrong node.
     - moderate
     - The loop bench prints no pm_deg (so the stability row fails) when the probed Iref of the
       opened copy or of the listed cell is below 10 nA, or when the two differ by more than 1%.
     - row stability.
   * - R3-8
     - The comparator's decision time, delay and delay change had no row; ramp leakage 0.36% of
       Iref at fast 100 C against 0.3%.
     - moderate
     - Project rows on the comparator bench: decision time at 0.2 mV from saturation at most 2.0 us against the 2.56 us bit, delay at most 200 ns, its change over 1.08-1.32 V at most 10 ns. The reset switch and the dump-side steering device are each two minimum-L devices in series: 0.22% of Iref at fast, 100 C.
     - own rows comp_decide, comp_delay and comp_ddelay at every corner (0.22-0.24 us, 85-87 ns, 1.6-5.8 ns on the schematic); core bench (nsw_off_na).
   * - R3-9
     - bgood followed Iref, which the generator reaches at vdda 0.15-0.6 V: with rst_n released
       early the trim was decided at 0.55-0.67 V and kept (-6.8 mV at typical, -13.5 mV at fast).
     - moderate
     - bgood also requires the supply level, from two checks: a replica of the comparator's input
       branch (a cascoded unit copy into a dense pMOS with its gate on Vref, rise at 0.95 Iref,
       fall at 0.85 Iref) and half of the always-on current I0 against about 0.2 Iref. bgood rises
       at 0.87-1.03 V with 18-80 mV of hysteresis. The port rule stays as a second guard.
     - own rows level_on, level_hysteresis and level_trim (the comparator's threshold at codes 0,
       16 and 31 where bgood rises, against 1.2 V); recorded 1 ms supply ramp with rst_n released
       early (doc/crossings.md).
   * - R3-10
     - The supply row swept vdda only; a wrong note on bgood; long file headers and review tags in
       code; an inherited timescale.
     - minor
     - The supply bench sweeps vddd as well as vdda and prints the worse. The bias-good note is corrected (the sink is 16-42% of Iref). Netlists, benches and RTL lost their long headers and review tags; notch_ctrl has its own timescale.
     - supply bench (row supply, the worse of both sweeps); doc/failures.md.

Review of the changed design (R4-1 to R4-5)
-------------------------------------------

The changes above (comparator bias, trim step, bias-good level, error flag) were written down in
doc/design.md and given with the specification to a reviewer who had no part in them. The
reviewer worked the cases by hand and with small op, dc and transient runs of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R4-1
     - At slow, 0 C, 1.08 V with Vref at 474 mV the pair's VSG (0.519 V at 13.9 Iref) left 0.09 V
       for a cascoded tail: tail 92.5% of nominal, and an I·R step that follows the supply
       (0.60 mV at 1.08 V, 0.69 mV at 1.32 V).
     - serious
     - With the kit's devices the pair's VSG at slow, 0 C is 0.39 V (the review's hand figure was 0.52 V), which leaves 0.22 V for the cascoded tail; the core's bias sinks were cascoded (uncascoded they moved 10% over the supply). Step and tail at 1.08 V are within 0.8% of their 1.32 V values, so the cascodes stay.
     - own rows comp_step_supply and comp_tail_supply (step and tail current at 1.08 V within 1% of their 1.32 V values, 99.3-99.6% at the three corners).
   * - R4-2
     - The first supply-level replica (0.75 Iref into a pMOS far below the pair's current density)
       rose where the tail carried a quarter of its current (0.958 V at slow 0 C, 0.460 V at fast
       100 C), and a dip to 0.5 V did not drop it at fast 100 C.
     - serious
     - The replica runs about 25 times denser than the pair and must carry 0.95 Iref; a second
       check compares half of the always-on current I0 (from vdda, not from Iref) with about
       0.2 Iref, because at ff/100 C the core's own Iref was 5% low where the replica alone rose
       (0.53 V). bgood now rises at 0.87-1.03 V over the corners at 0 and 100 C, and the
       comparator's threshold there is within 0.25 mV of its value at 1.2 V at codes 0, 16 and 31.
       A replica at the pair's own density was tried and rose where the threshold at codes 0 and
       31 had moved 1.4-4.1 mV.
     - own rows level_on, level_hysteresis, level_trim; recorded 1 ms ramp and dip runs
       (doc/crossings.md).
   * - R4-3
     - With Iref's tilt the I·R step drifts 7-13% over 0-100 C: a part with a 6 mV offset trimmed
       at 0 C reads 1.19 mV at 100 C.
     - moderate
     - Rs is rhigh (14.3 kΩ) and rppd (4.7 kΩ) in series, about -1600 ppm/K: the step falls about 9% over 0-100 C. A flat step was not chosen, because the untrimmed offsets themselves shrink 5-10% over the range; the falling step follows them.
     - own rows offset_cross_hot and offset_cross_cold.
   * - R4-4
     - The comparator's local bias is slew-limited: 4 Iref into about 8 pF, hand estimate 6 us to
       1% against the logic's 5.12 us settling time.
     - moderate
     - Measured instead of estimated: the startup bench reads a unit copy on the comparator's
       local bias and prints when it stays within 1% of its end value, 3.2-3.9 us after bgood
       rises at the three corners (0, 27, 100 C); the first SAR decision comes 7.7 us after bgood.
     - own row comp_bias (startup.comp_bias_us at most 5.12 us).
   * - R4-5
     - The error flag had no defined reset value: a conversion cut by rst_n could read as good.
     - minor
     - error resets to 0 with rst_n; the README states that a conversion cut by rst_n has no valid status.
     - README's integration rules; the logic's bench (row logic): rst_n asserted in every state
       (cases rst_in_*, rst_with_error) and the reset test, which fails on any unknown output.

Review of the signed-off IP (R5-1 to R5-10)
-------------------------------------------

The signed-off IP was read again with runs on copies at the three corners, with other fixed seeds
and with a clean clone's CI. The figures below name their runs; the fault runs were made on copies
with each patch applied and its layout rebuilt, with ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R5-1
     - A clean clone's CI went red: signoff built the two layout faults at once, the kit's PCell
       library deleted a file of fixed name in the shared temp folder that the other build
       needed, and the faults item ended in ERROR.
     - serious
     - layout/notch_core.py makes its own temp folder before it imports the PCell library and
       removes it at exit; GDS is written without time stamps, so two builds are byte-equal.
     - ``make layout-parallel`` in make test: four builds at once into separate folders, all must
       succeed and write equal GDS (passed in the working tree and in the CI run named in the
       README).
   * - R5-2
     - The fault startup_gates_on_vdda patched the schematic alone; the sign-off simulates the
       extracted core, so the circuit started normally and the row failed only because the bench's
       probes on xc.vbp and xc.vbpc did not exist in the extracted netlist.
     - serious
     - The slip (the start-up devices' gates on vdda) is drawn in the layout script and the
       schematic by one patch, and the fault's build redraws the core; the extracted netlist
       holds the two devices with their gates on vdda and LVS still matches. The startup bench
       reads Iref as the current that the core's ibc port sinks and has no probe or nodeset on an
       inner net; it prints no settling figure when its reference operating point is outside
       50-500 nA and no rise time when bgood never rises (they printed -1 before). The core bench
       quits with no figure when its probes are missing or its reference current is below 10 nA
       (tried with the probe nets renamed: it quit on 0.27 nA).
     - What each fault did, from its runs: startup_gates_on_vdda (startup bench, extracted core):
       at slow, 0 C Iref was 0.14 nA 5 us after the ramp against 154 nA started, and bgood rose
       only at 20.8 us; the row fails at slow 0 C (99.9 %), slow 27 C (99.2 %) and typical 0 C
       (89.6 %), while the generator starts from leakage where it is warm (typical 27 and 100 C,
       fast). discharge_switch_long (system bench, typical): the extracted XNsw has l=13u, the
       second pulse was 7.459 us against 10.585 us, so pulse_repeat reads 3126 ns (at most 5).
       rx_drawn_in_rhigh (core and model benches): Iref 142.7/160.3/184.5 nA at 0/50/100 C, a
       26.1 % rise against 6.6 % without the fault; linearity 3.53 C at typical and 5.45 C at fast
       on the model (3.51 and 5.43 C on the transistors), so model_linearity fails.
       bias_loss_clears_error (logic bench, in the CI run named in the README): run fell 2.7 clocks
       after bgood fell during a conversion while error stayed 0, and stayed 0 after the re-trim and
       the next conversion; four cases failed (bgood_lost_converting, bgood_lost_arming,
       bgood_lost_keeps_error, reset_x_conversions). All four faults were caught in that run.
   * - R5-3
     - Cascodes short of saturation: the comparator's tail and trim-cell cascodes at slow, XP3c and
       the local diode cascodes at fast; XNr1's comment claimed 3 φt where it sits at 2.5 φt.
     - serious
     - The comparator's local diodes lost their cascodes (a diode and its cascode cannot both be
       saturated at ff, 100 C); they keep at least 159 mV. Its cascode bias diode is l=9u, so the
       unit mains keep 55 mV. The XNr1/XNr2 comment gives the run's VGS (79 and 89 mV at fast,
       2.5 and 2.8 φt). Not mended, with the attempts in the design failures: the tail and trim
       cascodes at slow (0.216 V below the tail against about 0.315 V for a main and a cascode
       with 50 mV each; without cascodes the tail and step at 1.08 V fall to 98.4 % of their
       1.32 V values against the 99 % rows); the comparator's load at fast, 100 C (18 mV); XP3c at
       fast, 100 C (three sizings tried, the main's VSG is less than both VDsat together); the
       weak-inversion diodes and their copies at fast, 100 C (two sizings of the bias sinks tried
       and dropped); the supply level's input branch at slow, 0 C.
     - ``make headroom`` (schematic, five corners, 0/50/100 C, 108 devices), recorded in
       doc/crossings.md; the shortfalls stand in the pending list.
   * - R5-4
     - pulse_expected computed Cref·Vref/(Cref·slope) + delay: Cref and Iref cancel, so a Cref or
       Iref 20 % off still passed, while its words claimed Cref·Vref/Iref.
     - serious
     - The row is renamed pulse_crossing and says what it checks: each pulse against the ramp's own
       crossing time plus the comparator delay, with Cref and Iref not checked by it. Cref's and
       Iref's values show only in the rows that read the pulse itself (window, sensitivity); no
       row bounds either alone.
     - ``make pulse-cref`` (system bench, typical, schematic): nominal pulse 10.0724 us, pulse
       error 14.57 ns; with Cref 20 % larger in the schematic alone 12.0439 us and 14.60 ns, so the
       row passes as its words now say (a recorded run, not a fault).
   * - R5-5
     - The stability row opened a copy of the schematic core while the tables labelled it
       extracted.
     - moderate
     - The row's source reads "schematic core (an opened copy of its netlist, not the extraction)"
       in every table; the generator stays bench/loop_copy.py with ``--check``.
     - make generated; the tables' source column.
   * - R5-6
     - level_on rose at up to 1.037 V at slow with no mismatch run; with mismatch one slow sample
       rose at 1.044 V and another voided its run at code 31.
     - moderate
     - XPlr is four times larger at the same W/L (w=0.6u l=2.6u) in the netlist and the layout.
       The void was the code-0 threshold of one draw outside the sweep of Vref ± 20 mV; the sweep
       covers ± 50 mV and a threshold with no crossing leaves no figure. The larger replica lowered
       the nominal rise at slow, 0 C from 1.0371 to 1.0307 V but not the 30-sample maximum
       (1.0449 V); the spread comes from elsewhere in the level detector, not found yet.
     - own row level_on_mismatch (30 fixed-seed samples at slow, the way up alone); rows level_on,
       level_hysteresis, level_trim. With mismatch level_trim reads 0.18-0.43 mV at slow (7 of 30
       above 0.3 mV); its row is judged without mismatch, and the miss stands in the pending list.
   * - R5-7
     - The model read 1.22 C of linearity at slow where the transistors at every degree showed
       1.44 C; the 10 ns step moved Δt by up to 6 ns; records.py took a seed's values for a failed
       nominal run; the model bench failed at typical on the schematic; σ_Δt counted from a
       fixed 1 Hz.
     - moderate
     - trtol=1 in the conversion benches (with ngspice's default the step stayed at 10 ns while
       the comparator switched); C(V) on 10 mV levels, held above Vref at the last level below it
       (the driven ramp's pass through the comparator's switching had leaked 17 ns into the ramp
       time at slow, 0 C); the noise run's follower is bounded (it sat at vref = -0.95 V at
       typical on the schematic); records.py lists a failed run as failed and writes no machine
       path; σ_Δt printed from 1 Hz (10.1-17.4 ns) and from 1 kHz (8.4-13.9 ns); no nodeset on
       an inner core net in the model's decks.
     - own row model_lin_gap (the model's linearity at every degree against the transistors' at
       10 C steps, same corner, at most 0.3 C; 0.0002-0.032 C in the model helper's runs at the
       three corners); the step table (as is and halved, largest move 0.19 ns) in doc/crossings.md;
       the model's tests (pytest).
   * - R5-8
     - ngspice's stall at a rail-held node ('timestep too small') was unmended.
     - moderate
     - The comparator's ramp switches take their gates from a restored cal_n (a third inverter).
       The stall seen in this issue's runs (the model's conversion at 60 C under the fault
       rx_drawn_in_rhigh, at a bench buffer's inner node xbrun.net1) went away with 10 aF from every
       node to ground (``.option cshunt``): the kit cells' inner nodes carry no capacitance of
       their own. Still open: the comparator bench's operating points at slow fail gmin and source
       stepping at node ibp on the merged netlists (pending).
     - ``make stalls`` over the runs under build/; the count for this issue's runs is in
       doc/crossings.md.
   * - R5-10
     - At slow the offset bench's trip fell again 0.11-0.24 us after its first rise while the
       triangle still rose, so after_mv averaged two crossings on one side.
     - serious
     - Cause, from the waveforms: trip's edge kicked the shared cascode bias vbpc by +32 mV
       through the output inverter's cascodes; at slow the tail and trim cascodes are out of
       saturation, so their currents followed vbpc and trip fell back (11 of 15 cases chattered
       with the code fixed and a 0.5 mV/us ramp). Fix in the comparator: 2 pF of cap_cmim from vbpc
       to vss (kick 5 mV, one edge in all 15 cases). The offset and offset_cross benches count
       trip's edges on each side of each triangle's peak, read the last rise and the last fall,
       and give no threshold unless each side has exactly one edge.
     - own row offset_edges (at most 1 edge a side, three fixed-seed samples at each corner: 1 in
       every sample of the comparator helper's runs); rows offset, offset_corners,
       offset_cross_hot and offset_cross_cold.
   * - R5-9
     - Docs: "a flat Iref", the removed dump path in the block diagrams, crossings older than the
       core's change, machine paths, the ladder comment, file-top summaries.
     - minor
     - Iref's 4-10 % rise in the datasheet; "vss idle" in both block diagrams; no machine path in
       any committed file; the ladder comment gives l1 = Iref/2 (from the ladder's topology); the
       file-top summaries removed from notch_pulse.sp, signoff/notch.toml, .ci/run, the docs
       scripts, layout/rules.py and the model's sources. Not done: the benches' title lines and
       the model decks' opening comments still describe their runs; the crossings, the recorded system runs and the model's records were not rerun on
       this change's netlists (pending).
     - this list; the pending list.

Review of the repairs (R6-1 to R6-8)
------------------------------------

The repairs of R5 were read again with the comparator's headroom at ss, 1.08 V, 0 C, other
mismatch draws, two power-up records and the model at temperatures it never ran. The comparator's
topology follows the plan's fourth revision, which one fresh reader checked before it was built.
The figures below name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R6-1
     - The comparator bench's operating points failed at slow (ss, 1.08 V, 0 C) on the extracted
       core, so its five rows had no value there; the same bench gave no value at sf_cold.
     - serious
     - The bench has no op or dc analysis left. Each of its analyses ramps vdda from 0 as the
       offset bench does and checks that vref and ibp have settled and bgood is high; ``optran``
       turns a failed operating point into an error instead of a silent transient start. Thresholds
       are the mean of the input at trip's rise and fall on triangles (coarse at 10 mV/µs, then
       0.1 mV/µs), centred from code 16 and the step; the tail current is the unit's own current
       saved in the transient. With the old comparator it gave a value at every corner and at the
       twelve crossings but one (ss_bcs, where that comparator oscillated, R6-8).
     - rows comp_decide, comp_delay, comp_ddelay, comp_step_supply, comp_tail_supply at three
       corners (the CI run of 9fc8d3e: all met, decide 0.19-0.20 µs, delay 76-79 ns, delay
       change 1.2-7.4 ns); the crossings table in doc/crossings.md (twelve corners, every figure
       met, on the final comparator: pair W/L 60, 2 pF on vbi).
   * - R6-2
     - At ss, 1.08 V, 0 C the tail's drain sits at 0.864 V, so a main and a cascode (0.315 V)
       do not fit in the 0.216 V left: the tail and trim cascodes sat 65-71 mV into triode and
       trip's edge moved their currents through vbpc.
     - serious
     - Every comparator current unit (local diodes, tail, trim cells, ladder legs) is one
       self-cascode composite: the w=2u l=4u unit under a w=8u l=0.5u device, both gates on vbp,
       no vbpc. ``make comp-unit`` (one composite against four composite diodes on the core's ibp
       sink, 1.08 V against 1.32 V): sink 99.54 %, copy 99.79 %, unit 99.33 % at slow; the same
       within 0.01 % at slow with bcs passives. The supply level's replica in the core follows the
       tail's unit (XPl under XPlu, drawn; core.toml SIGNOFF PASS on that change).
     - rows comp_tail_supply and comp_step_supply (99.26-99.49 % and 99.24-99.49 % at the three
       corners), comp_bias (1.57-4.05 µs against 5.12 µs), level_on (0.883-1.034 V) and
       level_on_mismatch (1.018-1.048 V), all met in the CI run of 9fc8d3e; ``make comp-unit``.
   * - R6-3
     - The binary weights came from two geometries (cascoded copies for l4 and l3, R-2R ladders
       below), so a systematic difference between them stepped the major transitions.
     - moderate
     - l4 is four composite units, l3 two, and both ladders are built of the same composite.
       The three major-transition steps now read alike at each corner (0.916-0.933 LSB in the CI
       run of 9fc8d3e, and 0.909-0.935 LSB at the twelve crossings); what is left is the ladders' weights, about 1 %
       above the whole units' (estimated from the transitions).
     - own row trim_transition (each of the steps at codes 7-8, 15-16 and 23-24 within 1 ± 0.25
       LSB, three corners).
   * - R6-4
     - level_trim compared the threshold where bgood rises with 1.2 V only, while the trim must
       hold to 1.32 V; with mismatch it read up to 0.43 mV, and ``make record-ramp-early`` missed
       its pulse error at slow (30.0 ns against 25).
     - serious
     - The level bench reads the thresholds at codes 0, 16 and 31 at the rise, at 1.2 V and at
       1.32 V from triangles after the slow ramp (no operating points), and a trim_only mode runs
       the way up and the thresholds alone for mismatch samples. In the CI run of 9fc8d3e:
       level_trim 0.12-0.23 mV at the three corners, 0 and 100 C (met); level_trim_mismatch
       0.173-0.350 mV over 27 of 30 slow samples, two above 0.3 mV, three stopped at the supply
       level's node low (missed). Cause: at the rise the tail's composites sit at their knee and
       the step is about 1.3 % smaller than at 1.32 V. Four recorded attempts (doc/attempts/:
       wider upper devices, the pair doubled) held the worst samples only with a pair whose input
       capacitance broke the pulse error at slow (29 ns against 25), so the logic trims again at
       the first conversion request 1 ms after ready (T_DWELL = 100,000 clocks; seven logic
       cases, the flow rerun). ``make record-ramp-early`` on the final netlists: failures = 0 at
       the three corners, pulse error 21.2, 22.1 and 0.6 ns at typical, slow and fast.
     - rows level_trim (1.2 and 1.32 V) and level_trim_mismatch (30 fixed-seed samples at slow,
       unmet, with its attempts as out_of_reach records and in the pending list); the logic
       bench's re-trim cases; ``make record-ramp-early`` (doc/crossings.md).
   * - R6-5
     - ``make headroom`` judged diodes and held copies by VDS - VDsat: 39 of 108 devices short on
       e153418, most of them diodes, copies held at their diode's VDS and the comparator's
       cascodes; nothing read a held copy's current.
     - moderate
     - Headroom by role: tests/cases/headroom.toml gives each of the deck's 113 devices a role. A
       saturated device (a current source, a copy's cascode, a gain device at the threshold) keeps
       VDS - VDsat ≥ 50 mV; a diode is not judged; a held copy, a diode's own cascode (XP3c, by the
       charging copy's and Vref's copy's currents) and the comparator's tail and trim composites
       are judged by their current against their diode's from the same run (0.5 % signal path, 2 %
       bias); the supply level's branch by its rows. The deck reaches the comparator's threshold
       in one closed-loop solve, checked against a transient triangle (its DC sweeps found no
       operating point at slow; design failures). ``make headroom`` on ebf70f2: 88 devices
       judged in 15 runs, none missed. The least figures: 52 mV for the core's cascoded pMOS copies
       at ff, 0 C; XP3c's copies within 0.052 % (XP3c itself 49 mV below VDsat at ff, 100 C); XNb
       and XNi1-5 at 1.44 and 1.81 % against 2 %; the comparator's composites within 0.21-0.24 %
       at slow, 0 C, where their upper devices keep only 18-27 mV above VDsat (their knee, as
       level_trim_mismatch shows). New project row level_fall_mismatch: bgood's fall level in
       30 fixed-seed samples at slow, 0 C, reads 0.992-1.014 V against at most 1.03 V (met, CI
       run of 69f5f15).
     - ``make headroom`` (fails on any miss; its tests give a known case of each role, both orders
       of runs and of roles, garbled logs and garbled roles); row level_fall_mismatch (30 fixed-seed
       samples at slow); the table in doc/crossings.md.
   * - R6-6
     - The spec item took about 9,200 CPU-s; CI stood at 30 minutes before the drawn
       comparator's configuration.
     - moderate
     - The offset benches stop the clock while the logic waits and end after their last
       triangle (from the previous change). The offset bench now runs the logic's Verilator build,
       which has no time of its own, at a 50 ns step (the Icarus build needed 10 ns): its 46 runs
       took 800 CPU-s in a run of their own and 771 in the CI run of 69f5f15, against 1,565 in
       the CI run of c57d681, and every figure of its five rows is within 0.6 µV of c57d681's (the
       edges equal), one run before and one after. The model bench
       runs as many ngspice runs at once as there are cores (3 before): a planted fault's run takes
       two corners at a time, and the third had run alone on three cores; the model's rows read
       the same in the tables of both CI runs. CI on a clean clone of 69f5f15: 1374 s (22.9 min),
       the notch configuration's rows 1100 s and its faults 236 s (306 s before), against 1511 s
       on c57d681.
     - the README's CI time.
   * - R6-7
     - README said the pending list was empty; crossings, records and model records predated the
       netlists; the current change over the ramp exceeded its 0.3 % budget at seven crossings;
       ``make record-dip-conv`` gave vconv two points at 0 s.
     - minor
     - Rerun on ebf70f2 (the netlists of c57d681; doc/crossings.md): the crossings, every block's
       shortest bench and the comparator's, at the twelve corners: every row met but one; the
       pulse error at sf_cold reads 26.4 ns against 25 (design failures: the ramp's start and its
       end against its mid-ramp line, Vref low after each reset), in the pending list. The current
       change over the ramp exceeds its budget at six crossings (0.31-0.45 %); it is a budget of
       pulse_crossing, whose figure holds its effect and reads 3.1-22.5 ns there. ``make records``:
       all fifteen runs pass. ``make model-records``: the delay run's crossing measure was mended
       (it had taken a crossing at power-up); two slow schematic mismatch samples find no
       operating point in the noise run and give no figure (pending list). Stall count: 0 in the
       crossings' 96 runs, 2 in the records' 699 (those two noise runs), 3 in the CI run's 426
       (the three level_trim_mismatch samples). The README lists what the
       pending list holds, and its and the datasheet's tables come from the final CI run. The
       release run was not made: the pending list holds the sf_cold crossing and the two model
       records besides the drawn comparator and the row out of reach.
     - the pending list; doc/crossings.md; doc/model_records.md.
   * - R6-8
     - At slow, trip's edge moved vbpc by 6 mV, vbp by 2.5 mV and the pair's gate gp by
       ±1.2 mV while the input moved 0.1 mV, and trip switched five times on one side of the
       offset bench's triangle.
     - serious
     - The inverters' pull-ups hang on a line of their own, vbi, fed by a composite diode on the
       ibc sink (upper device w=2u l=0.5u: the w=8u one slowed the delay to 125 ns at fast). The
       2 pF on vbpc went with vbpc; trip's edge then kicked vbi by 17 mV and trip switched 3 to 7
       times a side on the comparator bench's 0.1 mV/µs triangles, so vbi has 2 pF of its own
       (one edge a side with 1 or 2 pF). The cal switches stay as they were: the largest gp - inp
       excursion across trip's edges is 0.3-4.3 µV at the three corners in the CI run of 9fc8d3e
       (0.66 mV at slow with the previous comparator), trip crosses once each way on every
       threshold triangle, and offset_edges and offset_edges_slow read 1 in all 9 and 10 runs.
     - own rows comp_kick (at most 0.1 mV, three corners), offset_edges (three samples at each
       corner) and offset_edges_slow (ten fixed-seed samples at slow, one edge a side in each).

Found after the repairs (F-1)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F-1
     - bgood pulses at a low vdda when vdda returns soon after a fast fall, and rises before Iref
       settles on a fast ramp.
     - minor
     - Documents: rst_n is the guard; the logic re-waits, settling from bgood's last rise.
     - integration rules.
