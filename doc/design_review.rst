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
       own bench cases are not built yet (pending).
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
     - system bench at every corner; the recorded runs with vdda 100 us after vddd and a dip after
       ready are not built yet (pending).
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
     - the system run with a 1 ms vdda ramp and trim is not built yet (pending).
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
