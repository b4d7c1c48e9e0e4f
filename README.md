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
The datasheet is [doc/datasheet.md](doc/datasheet.md): pins, operating conditions, characteristics
with the source of each figure, the conversion sequence, the trim, noise, calibration and
integration rules.

The timing core is drawn in KLayout from the kit's PCells and signed off on its own (DRC, LVS and
the start-up row on the extracted core); every other row simulates the extracted core with the
comparator, the pulse block and the logic as schematic and kit cells, the logic through ngspice's
d_cosim. The comparator trims its offset by a current steered into the sources of a degenerated
pair, so a trim step is a current times a kit resistance. What is not met or not built yet is
listed in `signoff/pending`, which CI prints.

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

## Results

<!-- results: begin -->
<!-- results: end -->

RESULTS_NOTES

## Blocks

| block | file | ports |
|---|---|---|
| notch_core | netlist/notch_core.sp, layout/notch_core.py | vdda vss ramp_en ramp vref ibp ibc bgood |
| notch_comp | netlist/notch_comp.sp | vdda vss inp inn cal trim0..trim4 vbp vbpc trip (vbp, vbpc: its local bias nodes, fed by the core's sinks) |
| notch_pulse | netlist/notch_pulse.sp | vddd vss start run trip pulse ramp_en |
| notch_wires | netlist/notch_wires.sp | the nets between blocks, with their estimated wire capacitance |
| notch_analog | netlist/notch_analog.sp | vdda vddd vss start run cal trim0..trim4 pulse trip bgood |
| notch_ctrl | rtl/notch_ctrl.sv | clk rst_n conv trip pulse bgood → cal trim[4:0] run start ready error trim_code[4:0] |
| notch_analog_bm | tb/notch_analog_bm.sv | the analog side as timing: the logic bench's model and the IP's simulation view |
| model | model/ | the model of errors and noise (Python), its block-run decks (model/decks) and its records |
| flow | flow/ | notch_ctrl through the kit's stock OpenROAD flow, OpenSTA at the slow and fast Liberty |

**Simulation view.** tb/notch_analog_bm.sv models notch_analog as timing, for the logic's bench
and for an SoC team's simulations. Its ports are those of notch_analog towards notch_ctrl (cal,
trim, run, start in; trip, pulse, bgood out), plus vdda_good, the die temperature and the
comparator's untrimmed offset as inputs, and four fault inputs for benches (trip stuck high, trip
stuck low, no pulse rise, bgood held low) that must be tied low elsewhere. Its figures are the
typical corner's at 1.2 V: Vref and Iref at 0, 50 and 100 C with straight lines between, the
ramp node's 4.54 pF (Cref, its wires and the comparator's input), a comparator delay of 110 ns and a calibration decision of 240 ns, a trim step of 0.79 mV
a code with the half-step shift while cal is high, Cref emptied through Nsw with a 9 ns time
constant, the flip-flop set 1.5 ns after start and reset by trip or by run low, bgood a set time
after vdda_good and down as soon as it falls. The pulse is C·(Vref − Vos)/Iref + t_d: 8.99 µs at
50 C against 9.03 µs from the whole IP on transistors at typical (the model bench's run on the
extracted core; −0.46%). It leaves out the
other corners and supplies, the trim step's change with temperature and supply, noise, comparator
chatter and the delay's change with overdrive, the generator's start-up, bgood's supply level and
hysteresis, the ramp's limit near vdda, and the flip-flop's recovery, setup and metastability in the
synchronisers. For figures at other corners use the Python model (doc/model_records.md).

The design and the reasons for its changes are in doc/design.md; the review findings with their
cover are in doc/design_review.rst, and the design failures met on the way in doc/failures.md.

![drawn timing core](doc/notch_core_layout.png)

*The drawn timing core (doc/notch_core_layout.png, made by `layout/plot_core.py` from the GDS that
`layout/notch_core.py` writes): the pMOS mirror row on top, the nMOS rows, Cref and Cv below.*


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

    make demo        the whole circuit at the typical corner: power-up, trim, conversions, and the
                     host's count read as a temperature through the typical corner's line from the model
    make test        builds and lints the logic, draws the core and checks it with layout/rules.py,
                     runs the rule script's cases, checks generated files, runs the model's tests
                     (pytest), runs `signoff run` on each configuration in signoff/ (which runs the
                     model, the logic bench and the flow), prints signoff/pending (what CI runs: .ci/run)
    make model       the model's bench at the typical corner
    make logic       the logic's bench and reset test alone, into build/logic
    make flow        the logic through the stock OpenROAD flow alone, into build/flow/work
    make model-records  the model at every degree, three corners, both cores, fixed mismatch seeds,
                     with the one- and two-point calibration (doc/model_records.md)
    make plots       the datasheet's plots (doc/plot_*.png) from a signoff run and the model's records
    make layout      build/gds/notch_core.gds and doc/notch_core_layout.png
    make crossings   each block's shortest bench at the crossings of the ranges (doc/crossings.md)
    make records     the recorded system runs: slow supply ramp, late vdda, dips (doc/crossings.md)
    make offset-supply  the 30 seeds trimmed at 1.08 V and read at 1.32 V, and the reverse

While designing, one bench at one corner: `signoff sim signoff/notch.toml BENCH --corner typical`.

## Layout of the repository

netlist/ (blocks; `notch_comp_regular.py` typed out the comparator's regular runs of unit devices,
and `make test` checks them against the netlist), layout/ (the core's drawing script, its plot, and
`rules.py`, the project's own measure of LU.b and the wide-metal spacing rules), rtl/ (logic and the
d_cosim shim), tb/ (the logic's bench, its reset test, the timing model of the analog side and the
bench's runner), flow/ (the OpenROAD flow's configuration, constraints and runner), model/ (the
model's equations, its block-run decks, its bench, records and the count-to-temperature reading),
bench/ (ngspice decks; `*_fixture.sp` are shared parts that decks include; `loop_copy.py` generates
the opened core copy inside `bench/loop.sp`; `rec_*.sp` are the recorded runs), signoff/
(configurations, the locked limits' copies, pending list), doc/ (datasheet and its plots,
`plots.py` and `tables.py` that make them from a run, design, design review, design failures,
crossings and recorded runs, the model's records), tests/ (the model's tests, the rule script's
cases in tests/cases/, the crossing and record corners, and tests/faults/: planted faults, each a
patch that signoff applies to a copy).

## CI time

`.ci/run` on a clean clone of commit dd72be3 with an empty HOME, 8 cores, 2026-12-24: 1099 s of
wall time (18.3 min), with both configurations, their planted faults, the rule script's cases and
the lint. The slowest benches are linearity (about 140 s of CPU a run at fast, eleven conversions)
and supply (about 100 s a run); the recorded supply sequences take 50-90 s a run and stay out of
CI (make records).
