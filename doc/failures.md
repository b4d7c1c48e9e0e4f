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
  rises once, with Iref at 35-55% of its final value (1 us ramps at the three corners).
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
  Fix: abstol 1e-13 and vntol 1e-7 in the conversion and logic benches.
- **The operating point at slow, 0 C failed with vdda up (sweeps that started from it).** Fix:
  every conversion bench starts from vdda = 0 and waits 6 us after the 1 us ramp.
- **The startup bench stopped with an ngspice error when bgood never rose** (a generator with its
  start-up devices cut off), so such a fault read as a crash, not as a missed row. Fix: the bgood
  rise times are measured only where bgood rises, and print -1 otherwise; settle_err_pct judges.
- **The system bench's first read-out compared the last latched count with the second pulse.** With
  conv held high the IP converted four times in the run. Fix: each count is read 200 ns after its
  own pulse's fall.
