# Notch-Thermo

A time-domain temperature sensor IP for IHP SG13G2 image-sensor dies: 0 to 100 C, analog and
digital supplies each 1.08 to 1.32 V. It turns the die temperature into one pulse of width

    Δt = Cref · Vref / Iref

which the host counts at 100 MHz. A self-cascode MOSFET specific-current generator with
voltage-follower current mirrors (after H. M. Hayasaka, *Integrated CMOS temperature sensor*,
title translated from Portuguese, 2012, Chapter 3) gives a CTAT Vref from the MOS threshold and a
flattened Iref; a cascoded pMOS copy of Iref charges a cap_cmim Cref; a trimmed comparator ends
the pulse when the ramp reaches Vref. SystemVerilog logic trims the comparator's offset at every
power-up (five-bit successive approximation through cal switches) and sequences the conversions.

This is the first cut: every block is transistors or kit cells, the logic runs with them through
ngspice's d_cosim, and the whole IP converts at the typical corner. What is not met or not built
yet is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 vdda ─┬──────────────────────────────────────────────────────────────┐
       │ notch_core                                                    │ notch_comp
       │  SCM + VFCM generator, Iref flattening (rppd share), start-up │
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

RESULTS_TABLE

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

netlist/ (blocks), rtl/ (logic and the d_cosim shim), bench/ (ngspice decks; `*_fixture.sp` are
shared parts that decks include; `loop_copy.py` generates the opened core copy inside
`bench/loop.sp`), signoff/ (configuration, the locked limits' copy, pending list), doc/
(design review, design failures), model/, layout/, flow/, tb/ (not built yet), tests/.

## CI time

CI_TIME
