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

This is the first cut: every block is transistors or kit cells, the logic runs with them through
ngspice's d_cosim, and the whole IP converts at the typical corner. What is not met or not built
yet is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 vdda ─┬──────────────────────────────────────────────────────────────┐
       │ notch_core                                                    │ notch_comp
       │  SCM + VFCM generator, Iref shaping (rppd PTAT share), start-up│
       │  vref ────────────────────────────────────────────────────────┼──► inn   pMOS pair, nMOS mirror,
       │  vbp, vbpc (Iref copies) ─────────────────────────────────────┼──► tail  steered 5-bit trim,
       │  bgood ──► logic                                              │          half-step shift in cal,
       │  charging copy ─► steering pair ─► ramp ─ Cref (cmim) ────────┼──► inp   cal switches, replica-
       │                       └─► dump      └─ Nsw ◄─ vdda inv ◄ ramp_en       biased inverters ─► trip
       │                                                                         │
 vddd ─┴─ notch_pulse (kit cells): DFF, D=1, CLK=start, reset = !run | trip ◄────┘ ─► pulse, ramp_en
          notch_ctrl (SystemVerilog): bias-good wait, settle, SAR trim, sequencer, watchdog
          clk 100 MHz, rst_n, conv ─►          ─► cal, trim[4:0], run, start, ready, error, trim_code
```

| block | file | ports |
|---|---|---|
| notch_core | netlist/notch_core.sp | vdda vss ramp_en ramp vref vbp vbpc bgood |
| notch_comp | netlist/notch_comp.sp | vdda vss inp inn cal trim0..trim4 vbp vbpc trip |
| notch_pulse | netlist/notch_pulse.sp | vddd vss start run trip pulse ramp_en |
| notch_analog | netlist/notch_analog.sp | vdda vddd vss start run cal trim0..trim4 pulse trip bgood |
| notch_ctrl | rtl/notch_ctrl.sv | clk rst_n conv trip pulse bgood → cal trim[4:0] run start ready error trim_code[4:0] |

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

- rst_n must stay low until vdda has reached 1.08 V, and must go low again whenever vdda dips
  below it (the SoC's power-on reset of the analog supply). bgood shows only that Iref is above
  about half its final value, which the generator reaches well below 1.08 V; a trim taken there
  would be kept.
- Each digital input enters the analog blocks through an inverter on vdda; vdda and vddd may each
  sit anywhere in 1.08 to 1.32 V.
- The host counts clock edges while pulse is high: one count is 10 ns. conv is a level; held high,
  the IP converts back to back.

## Using it

Needed on the machine: ngspice 45 with its Icarus co-simulation library (d_cosim, ivlng), Icarus
Verilog 13, Verilator, Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, GNU make, and the
sign-off command `signoff`, which this project needs as a tool: it runs the benches at the
corners and judges every figure against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

    make demo    the whole circuit at the typical corner: power-up, trim, conversions; prints what it did
    make test    builds and lints the logic, checks generated files, runs `signoff run` on each
                 configuration in signoff/, prints signoff/pending (what CI runs: .ci/run)

While designing, one bench at one corner: `signoff sim signoff/notch.toml BENCH --corner typical`.

## Layout of the repository

netlist/ (blocks; `notch_comp_regular.py` typed out the comparator's regular runs of unit
devices, and `make test` checks them against the netlist), rtl/ (logic and the d_cosim shim), bench/ (ngspice decks; `*_fixture.sp` are
shared parts that decks include; `loop_copy.py` generates the opened core copy inside
`bench/loop.sp`), signoff/ (configuration, the locked limits' copy, pending list), doc/
(design review, design failures), tests/faults/ (planted faults, each a patch that signoff
applies to a copy). The model, the logic's bench, the flow and the layout are not built yet.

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
