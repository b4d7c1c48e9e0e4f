# Notch-Thermo

A time-domain temperature sensor IP for IHP SG13G2 image-sensor dies: 0 to 100 C, analog and
digital supplies each 1.08 to 1.32 V. It turns the die temperature into one pulse of width

    Δt = Cref · Vref / Iref

which the host counts at 100 MHz. A self-cascode MOSFET specific-current generator with
voltage-follower current mirrors (after H. M. Hayasaka, *Integrated CMOS temperature sensor*,
title translated from Portuguese, 2012, Chapter 3) gives a CTAT Vref from the MOS threshold and an
Iref whose slight rise with temperature (a PTAT share through a kit resistor) cancels Vref's bow;
a cascoded pMOS copy of Iref charges a cap_cmim Cref; a trimmed comparator ends the pulse when the
ramp reaches Vref. SystemVerilog logic trims the comparator's offset at every
power-up (five-bit successive approximation through cal switches) and sequences the conversions.

The timing core is drawn in KLayout from the kit's PCells and signed off on its own (DRC, LVS and
the start-up row on the extracted core); every other row simulates the extracted core with the
comparator, the pulse block and the logic as schematic and kit cells, the logic through ngspice's
d_cosim. The comparator trims its offset by a current steered into the sources of a degenerated
pair, so a trim step is a current times a kit resistance. What is not met or not built yet is
listed in `signoff/pending`, which CI prints.

![drawn timing core](doc/notch_core_layout.png)

*The drawn timing core (doc/notch_core_layout.png, made by `layout/plot_core.py` from the GDS that
`layout/notch_core.py` writes): the pMOS mirror row on top, the nMOS rows, Cref and Cv below.*

## Block diagram

```
 vdda ─┬──────────────────────────────────────────────────────────────┐
       │ notch_core (drawn)                                            │ notch_comp
       │  SCM + VFCM generator, Iref shaping (rppd PTAT share), start-up│  local bias diodes on ibp, ibc
       │  vref ────────────────────────────────────────────────────────┼──► inn   pMOS pair, split tail,
       │  ibp, ibc (cascoded nMOS sinks, 4 Iref and Iref) ─────────────┼──► bias  trim steered into the
       │  bgood = Iref good · comparator headroom · vdda against I0    │          sources through Rs,
       │  charging copy ─► steering pair ─► ramp ─ Cref (cmim) ────────┼──► inp   cal switches, replica-
       │                       └─► dump      └─ Nsw ◄─ vdda inv ◄ ramp_en       biased inverters ─► trip
       │                                                                         │
 vddd ─┴─ notch_pulse (kit cells): DFF, D=1, CLK=start, reset = !run | trip ◄────┘ ─► pulse, ramp_en
          notch_ctrl (SystemVerilog): bias-good wait, settle, SAR trim, sequencer, watchdog
          clk 100 MHz, rst_n, conv ─►          ─► cal, trim[4:0], run, start, ready, error, trim_code
```

| block | file | ports |
|---|---|---|
| notch_core | netlist/notch_core.sp, layout/notch_core.py | vdda vss ramp_en ramp vref ibp ibc bgood |
| notch_comp | netlist/notch_comp.sp | vdda vss inp inn cal trim0..trim4 vbp vbpc trip (vbp, vbpc: its local bias nodes, fed by the core's sinks) |
| notch_pulse | netlist/notch_pulse.sp | vddd vss start run trip pulse ramp_en |
| notch_wires | netlist/notch_wires.sp | the nets between blocks, with their estimated wire capacitance |
| notch_analog | netlist/notch_analog.sp | vdda vddd vss start run cal trim0..trim4 pulse trip bgood |
| notch_ctrl | rtl/notch_ctrl.sv | clk rst_n conv trip pulse bgood → cal trim[4:0] run start ready error trim_code[4:0] |

The design and the reasons for its changes are in doc/design.md; the review findings with their
cover are in doc/design_review.rst, and the design failures met on the way in doc/failures.md.

## Results

Every figure below is from one run of `signoff run signoff/notch.toml` (CI's command, through
`.ci/run` on a clean clone) on 2026-12-23, on the schematic netlists: kit devices with junction areas, no extracted layout yet
(the core is not drawn; see `signoff/pending`). "Worst" is the figure nearest its limit over the
row's corners, temperatures and samples. Corners: typical tt/1.2 V/27 C, slow ss/1.08 V/0 C (R, C
high), fast ff/1.32 V/100 C (R, C low); rows with temperatures run them at each corner's process
and supply.

| row | limit | worst | where | other corners | source |
|---|---|---|---|---|---|
| window (conversion window, 0-100 C) | ≤ 20 us | 15.5 us | slow, 0 C | 4.2-15.5 us over 33 runs | schematic |
| sensitivity | ≥ 30 ns/C | 37.3 ns/C | fast, 100 C | (fast only) | schematic |
| linearity (endpoint line, 0-100 C) | ≤ 3 C | 1.60 C | fast | typical 0.38, slow 1.36 C | schematic (row asks extracted core: pending) |
| offset after trim, 30 samples, 27 C | ±1 mV | -0.45 mV | typical, sample 7 | -0.45 to +0.45 mV | schematic |
| offset after trim, 3 samples a corner (own row, review case R2-2/R2-3) | ±1 mV | -0.55 mV | fast | typical -0.30, slow +0.28 mV | schematic |
| offset before trim (reported) | none | 4.57 mV | typical | -3.44 to +4.57 mV over 30 samples | schematic |
| startup (Iref 5 us after a 1 us ramp) | ≤ 1 % | 0.0004 % | slow, 27 C | 9 runs, all ≤ 0.0004 % | schematic |
| supply (1.08-1.32 V at 27 C) | ≤ 3 C | 0.63 C | slow | typical 0.36, fast 0.36 C | schematic |
| current (vdda, mean over a conversion) | ≤ 20 uA | 5.8 uA | typical, 27 C | (typical only) | schematic |
| function_typ (host count against pulse) | ≤ 1 count | 0.85 count | typical | (typical only) | schematic |
| function | ≤ 1 count | 0.85 count | typical | slow 0.40, fast 0.74 count | schematic |
| stability (generator loop phase margin) | ≥ 45 deg | 90.4 deg | fast, 100 C | 90.4-91.6 deg over 6 runs | schematic |
| model, logic, route, slack_slow, slack_fast | see limits | not built yet | | | pending |
| window_stretch (stretch) | ≤ 10 us | 15.5 us, missed | slow, 0 C | 14 of 33 runs over 10 us | schematic |
| linearity_model (stretch) | ≤ 1.5 C | not built yet | | | pending |

The verdict of that run was SIGNOFF OPEN: every failed item stands in `signoff/pending`.
In the system run at typical the logic raised ready 20.3 us after power-up and the host counted
1005 clocks for a 10.06 us pulse. Noise figures are not given yet: they will be estimates from
.noise (ngspice has no periodic noise analysis), made with the model.

## Integration rules

- bgood rises only when Iref is up and vdda is high enough for the comparator and the generator
  (0.87-1.04 V over the corners and 0-100 C, 18-97 mV of hysteresis), so a trim is never decided on
  a low supply. The port rule stays as a second guard: rst_n low until vdda has reached 1.08 V, and
  low again whenever vdda dips below it.
- error describes the last conversion: it is set when that conversion is cut by bias loss, a
  missed pulse rise or the watchdog, and it stays until the next conversion ends normally. rst_n
  clears it; a conversion cut by rst_n has no valid status.
- Each digital input enters the analog blocks through an inverter on vdda; vdda and vddd may each
  sit anywhere in 1.08 to 1.32 V.
- The host counts clock edges while pulse is high: one count is 10 ns. conv is a level; held high,
  the IP converts back to back.

## Using it

Needed on the machine: ngspice 45 with its co-simulation libraries (d_cosim with Icarus, and
Verilator through ngspice's vlnggen), Icarus Verilog 13, Verilator, Yosys with read_slang, KLayout's
Python module (`$PYTHON_EXE`), the IHP SG13G2 kit under PDK_ROOT, GNU make, and the sign-off
command `signoff`, which this project needs as a tool: it runs the benches at the corners, draws
nothing itself, checks the drawn core's DRC and LVS, and judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

    make demo        the whole circuit at the typical corner: power-up, trim, conversions
    make test        builds and lints the logic, draws the core and checks it with layout/rules.py,
                     runs the rule script's cases, checks generated files, runs `signoff run` on each
                     configuration in signoff/, prints signoff/pending (what CI runs: .ci/run)
    make layout      build/gds/notch_core.gds and doc/notch_core_layout.png
    make crossings   each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make records     the recorded system runs: slow supply ramp, late vdda, dips (doc/crossings.md)
    make offset-supply  the 30 seeds trimmed at 1.08 V and read at 1.32 V, and the reverse

While designing, one bench at one corner: `signoff sim signoff/notch.toml BENCH --corner typical`.

## Layout of the repository

netlist/ (blocks; `notch_comp_regular.py` typed out the comparator's regular runs of unit devices,
and `make test` checks them against the netlist), layout/ (the core's drawing script, its plot, and
`rules.py`, the project's own measure of LU.b and the wide-metal spacing rules), rtl/ (logic and the
d_cosim shim), bench/ (ngspice decks; `*_fixture.sp` are shared parts that decks include;
`loop_copy.py` generates the opened core copy inside `bench/loop.sp`; `rec_*.sp` are the recorded
runs), signoff/ (configurations, the locked limits' copies, pending list), doc/ (design, design
review, design failures, crossings and recorded runs), tests/cases/ (the rule script's cases, the
crossing and record corners), tests/faults/ (planted faults, each a patch that signoff applies to a
copy). The model, the logic's bench, the flow and the datasheet are not built yet.

## CI time

CI's wall time and each bench's CPU time at the slow corner (DR-10: mean run ≤ 1.5 min, none over
3 min). CPU is user plus system time of one `signoff sim signoff/notch.toml BENCH --corner slow`
run on one ngspice thread, 2026-12-23, two benches at a time on this 8-core machine:

| bench | runs in CI | CPU of one run at slow |
|---|---|---|
| convert | 34 | 19 s (0 C) |
| sens | 1 | 26 s (100 C) |
| linearity | 3 | 129 s (11 conversions) |
| supply | 3 | 60 s (5 conversions) |
| startup | 9 | 2 s (0 C) |
| loop | 6 | 2 s (0 C) |
| offset | 39 | 33 s a sample (0 C) |
| system | 3 | 36 s |

Mean over the benches 38 s; none over 3 min. CI's wall time: 349 s (5.8 min) for `.ci/run` on a
clean clone of commit 4e5e342 with an empty HOME, 8 cores, 2026-12-23; an earlier run on the same
benches and netlists took 397 s.
