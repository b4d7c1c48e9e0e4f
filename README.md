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

Every figure below is from one run of `signoff run signoff/notch.toml` inside `.ci/run` on a clean
clone of commit dd72be3 with an empty HOME, on 2026-12-24. The timing core is simulated from its
drawn layout's extraction (capacitance only); the comparator, the pulse block and the wires between
blocks are schematic with estimated wire loads, the logic runs in d_cosim. signoff's status says
"on the schematic" because those blocks are not drawn. "Worst" is the figure nearest its limit over
the row's corners, temperatures and samples. Corners: typical tt/1.2 V/27 C, slow ss/1.08 V/0 C (R,
C high), fast ff/1.32 V/100 C (R, C low). Rows from "the comparator's local bias" on are the
project's own.

| row | limit | worst | unit | where | range | status |
|---|---|---|---|---|---|---|
| conversion window: reset, ramp and comparator delay together, transistors, 0 to 100 C in 10 C steps | at most 20 | 15.82 | us | slow temp=0 | 4.2924 to 15.82 | met |
| pulse sensitivity dT/dt at 100 C, transistors | at least 30 | 40.765 | ns/C | fast temp=100 |  | met |
| largest error against the line through the corner's own 0 and 100 C points, 0 to 100 C in 10 C steps, extracted core | at most 3 | 1.3958 | C | fast | 0.41866 to 1.3958 | met |
| comparator input offset after the start-up trim, fixed-seed mismatch samples, trim logic through d_cosim | at least -1, at most 1 | 0.43535 | mV | typical temp=27 sample 11 | -0.26587 to 0.43535 | met |
| Iref 5 us after a 1 us supply ramp, against its final value; the start-up of the self-biased generator | at most 1 | 0.012916 | % | slow temp=0 | 3.9217e-05 to 0.012916 | met |
| pulse change across 1.08 to 1.32 V at 27 C, as temperature at that corner's own sensitivity | at most 3 | 0.43402 | C | slow temp=27 | 0.16652 to 0.43402 | met |
| analog supply current, mean over a conversion, from a transient | at most 20 | 7.1507 | uA | typical temp=27 |  | met |
| whole circuit with its logic through d_cosim: supply ramp, start-up, trim, conversions; host count at 100 MHz against the pulse | at most 1 | 0.394 | counts | typical |  | met |
| the same whole-circuit run at every corner | at most 1 | 0.875 | counts | slow | 0.394 to 0.875 | met |
| phase margin of the current generator's loop gain (180 where its magnitude never reaches 0 dB) | at least 45 | 90.149 | deg | fast temp=100 | 90.149 to 91.298 | met |
| the Python model's pulse against the transistors at 0, 50 and 100 C, parameters from block runs at the same corner | at most 1 |  | % |  |  | not measured |
| self-checking bench of the logic around its model, and the reset test that fails on any unknown output | at most 0 |  |  |  |  | not measured |
| the logic through the kit's stock OpenROAD flow: routing and antenna violations | at most 0 |  |  |  |  | not measured |
| worst setup and hold slack at the slow corner, 5% derate, 100 MHz | at least 0 |  | ns |  |  | not measured |
| worst setup and hold slack at the fast corner, 5% derate, 100 MHz | at least 0 |  | ns |  |  | not measured |
| comparator input offset before the trim, same samples as the offset row | no limit | -1.839 | mV | typical temp=27 sample 1 | -2.9335 to 6.5723 | measured (stretch) |
| conversion window, stretch goal | at most 10 | 15.82 | us | slow temp=0 | 4.2924 to 15.82 | missed on the schematic (stretch) |
| linearity against the endpoint line, 0 to 100 C at every degree, on the model | at most 1.5 |  | C |  |  | not measured (stretch) |
| comparator offset after the start-up trim, a few fixed-seed mismatch samples at each corner, trim logic through d_cosim | at least -1, at most 1 | 0.28578 | mV | typical sample 3 | -0.16835 to 0.28578 | met |
| the comparator's local bias within 1% of its end value, counted from bgood's rise, real comparator as the core's load | at most 5.12 | 2.7622 | us | slow temp=0 | 1.2306 to 2.7622 | met |
| vdda at which bgood rises on a slow supply ramp | at most 1.05 | 1.0371 | V | slow temp=0 | 0.88106 to 1.0371 | met |
| bgood's rise on the way up less its fall on the way down | at least 15 | 28.058 | mV | slow temp=0 | 28.058 to 96.696 | met |
| largest change of the comparator's threshold at codes 0, 16 and 31 between the vdda where bgood rises and 1.2 V | at most 0.3 | 0.2191 | mV | typical temp=0 | 0.0759 to 0.2191 | met |
| comparator offset trimmed by the logic at 0 C and read at 100 C with that code, fixed-seed mismatch samples | at least -1, at most 1 | -0.5639 | mV | typical tread=100 ttrim=0 vread=1.2 vtrim=1.2 sample 3 | -0.5639 to 0.4533 | met |
| comparator offset trimmed by the logic at 100 C and read at 0 C with that code, fixed-seed mismatch samples | at least -1, at most 1 | -0.69051 | mV | typical tread=0 ttrim=100 vread=1.2 vtrim=1.2 sample 22 | -0.69051 to 0.6209 | met |
| comparator decision time at 0.2 mV overdrive from a saturated output, worse edge; a SAR bit lasts 2.56 us | at most 2 | 0.23641 | us | slow | 0.21527 to 0.23641 | met |
| comparator delay at the slowest ramp, from the crossing of its static threshold to trip | at most 200 | 87.079 | ns | slow | 84.758 to 87.079 | met |
| change of the comparator's delay over 1.08-1.32 V | at most 10 | 5.767 | ns | typical | 1.573 to 5.767 | met |
| trim step at 1.08 V against its value at 1.32 V | at least 99, at most 101 | 99.252 | % | slow | 99.252 to 99.569 | met |
| tail current at 1.08 V against its value at 1.32 V | at least 99, at most 101 | 99.328 | % | fast | 99.328 to 99.572 | met |
| whole IP: each conversion's pulse against Cref*Vref/Iref + t_d from its own run (Vref where the ramp meets it, ramp slope, comparator delay) | at most 25 | 17.163 | ns | slow | 6.5138 to 17.163 | met |
| whole IP: the first conversion after the trim against the next one, back to back | at most 5 | 2.7 | ns | slow | 1.23 to 2.7 | met |
| whole IP: comparator delay from the ramp meeting Vref to trip, with the trimmed offset in it | at most 200 | 116.01 | ns | slow | 102.87 to 116.01 | met |
| whole IP with mismatch: each conversion's pulse against its own expectation, after the start-up trim | at most 25 | 10.849 | ns | typical sample 1 | 9.7461 to 10.849 | met |
| whole IP with mismatch: comparator delay in the IP, trimmed offset included | at most 200 | 111.97 | ns | typical sample 3 | 93.8 to 111.97 | met |

Rows shown as not measured (the model, the logic's bench, the flow's three rows) are not built yet
and stand in `signoff/pending`; the verdict of the run was SIGNOFF OPEN.

The drawn core alone (`signoff run signoff/core.toml`, same CI run): DRC zero errors, LVS match,
and the start-up row on the extracted core at most 0.013% (slow, 0 C) over the three corners at 0,
27 and 100 C. The crossings of the specification's ranges and the recorded supply sequences are in
doc/crossings.md. Noise figures are not given yet: they will be estimates from .noise (ngspice has no
periodic noise analysis), made with the model.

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

`.ci/run` on a clean clone of commit dd72be3 with an empty HOME, 8 cores, 2026-12-24: 1099 s of
wall time (18.3 min), with both configurations, their planted faults, the rule script's cases and
the lint. The slowest benches are linearity (about 140 s of CPU a run at fast, eleven conversions)
and supply (about 100 s a run); the recorded supply sequences take 50-90 s a run and stay out of
CI (make records).
