# Notch-Thermo datasheet

Time-domain temperature sensor IP for IHP SG13G2 image-sensor dies. It turns the die temperature
(0 to 100 C) into one digital pulse of width

    Δt(T) = Cref · Vref(T) / I_ramp(T) + t_d(T)

that the host counts with its 100 MHz clock: about 54 ns (5.4 counts) per degree at the typical
corner, 12 to 4 µs over the range. A self-cascode specific-current generator gives a CTAT Vref from
the MOS threshold and a flat Iref; a cascoded pMOS copy of Iref charges a cap_cmim Cref; a trimmed
comparator ends the pulse when the ramp meets Vref. SystemVerilog logic trims the comparator's offset
at every power-up and sequences the conversions. Analog supply vdda and digital supply vddd: each
1.08 to 1.32 V. No bandgap, no bipolar, no external reference.

Where each figure comes from is said beside it: **transistors** (ngspice on the extracted netlist of
the drawn timing core, with the comparator, the pulse block and the wires between blocks as
schematic with estimated wire loads and the logic in d_cosim), the **model** (the Python model of
errors and noise, whose inputs are block runs at the same corner), the **logic bench** (Icarus) or
the **flow** (the kit's stock OpenROAD flow and OpenSTA). Corners: typical tt/1.2 V/27 C, slow
ss/1.08 V/0 C with R and C high, fast ff/1.32 V/100 C with R and C low; a row given over 0 to
100 C runs each corner's process and supply at those temperatures.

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

## Pins

The IP is notch_analog (netlist/notch_analog.sp) with notch_ctrl (rtl/notch_ctrl.sv). The pins
that the SoC sees:

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | 1.08-1.32 V | analog supply: generator, charging copy, comparator |
| vddd | supply | 1.08-1.32 V | digital supply: pulse flip-flop, logic |
| vss | supply | 0 V | common ground |
| clk | in | vddd | 100 MHz; the host counts the pulse with the same clock |
| rst_n | in | vddd, asynchronous | active low; low until vdda has reached 1.08 V (see integration rules) |
| conv | in | vddd, clk | conversion request, a level, sampled while ready; held high, the IP converts back to back |
| pulse | out | vddd | high for Δt; the host counts clk edges while it is high (one count = 10 ns) |
| ready | out | vddd, clk | trimmed and idle: conv is accepted |
| error | out | vddd, clk | the last conversion was cut (bias lost, pulse missed its rise, or the watchdog) |
| trim_code[4:0] | out | vddd, clk | the last trim's result (16 until a trim ends), for test |

Inside, notch_ctrl drives cal, trim[4:0], run and start into notch_analog, and reads trip, pulse and
bgood through two-flop synchronisers.

## Operating conditions

| condition | min | max | unit |
|---|---|---|---|
| die temperature | 0 | 100 | C |
| vdda, vddd (each anywhere in the range, independently) | 1.08 | 1.32 | V |
| clk | | 100 | MHz (the pulse's scale: 10 ns a count) |
| process corners signed off | tt, ss (R, C high), ff (R, C low) | | |

## Electrical characteristics

<!-- characteristics: begin -->
<!-- characteristics: end -->

Rows without a limit of their own are the project's budgets or reported figures. The whole run's
verdict and what it leaves open are in the README.

## The model: noise, resolution and calibration

The model (model/) computes, at every degree, Δt = t_on + ∫₀^Vref C(V)/I(V) dV + t_d: the ramp's
start after the pulse rises, the ramp from 0 V to Vref where the ramp meets it (the comparator's
kickback on Vref included) with the ramp node's capacitance C(V) and its net current I(V) (the
charging copy less the switches' leakage at that level), and the comparator's and flip-flop's delay
at the ramp's own slope. Its inputs are block runs at the corner that it makes itself (core with
the comparator as its load: Vref, I(V) from a DC sweep of the ramp node and C(V) from the same node
driven at 0.1 V/µs, at 0, 25, 50, 75, 100 C; comparator with the pulse block: delay and start delay
on a ramp of the measured current into the measured capacitance, input capacitance and noise, at
0, 50, 100 C), fitted over temperature (cubic through five points, quadratic through three). The same bench runs the whole IP's conversion on
transistors at 0, 50 and 100 C; the row model holds the two within 1%.

**Noise is an estimate from .noise.** ngspice has no periodic noise analysis and its devices are
silent in transient, so the spread σ_Δt is not simulated in a conversion. The model takes the
comparator's input-referred noise (output noise of its first stage from .noise, integrated from
1 Hz, over its low-frequency gain), Vref's noise over the comparator's bandwidth and the charging
current's noise up to 1/(2 Δt), and turns voltage into time through the ramp's slope:
σ_Δt² = (v_n,comp² + v_n,Vref²)·(C/I)² + (Δt·σ_I/I)². The kit's rppd and rhigh make noise in
.noise (checked by the model bench at each corner: rppd at 1.00-1.02 × 4kTR, rhigh 1.1-1.3 × 4kTR at
1 kHz), so nothing is added by hand.

<!-- model: begin -->
<!-- model: end -->

![temperature error after calibration](plot_calibration.png)

*Temperature error after a one-point calibration (at 50 C, with the typical corner's slope) and after
a two-point calibration (at 0 and 100 C: the later release's production trim of the slope), from 0 to
100 C at the three corners, nominal (thick) and fixed mismatch seeds (thin), the schematic core (left)
and the extracted core (right). From the model's records (`make model-records`); each record's model
was checked against the transistors at 0, 50 and 100 C in the same run (see doc/model_records.md).*

## Conversion sequence and timing

| step | logic state | duration | note |
|---|---|---|---|
| rst_n low | all outputs at reset values | - | run = 0: flip-flop in reset, ramp held at 0 V, charging current to vss; cal = 0; trim = 16 |
| wait for bias | S_BGOOD | until the synchronised bgood is high | bgood needs Iref up, comparator headroom and vdda above its level (rises at 0.87-1.04 V) |
| settle | S_SETTLE | 512 clk (5.12 µs) | the comparator's local bias settles in 1.2-2.8 µs |
| trim | S_SAR, cal = 1 | 5 × 256 clk (12.8 µs) | inputs tied to Vref; one bit a 2.56 µs step, from the MSB |
| guard | S_GUARD | 32 clk (0.32 µs) | inp back on the ramp; then ready = 1 |
| conversion request | S_READY → S_ARM | from conv | run = 1; start once the synchronised trip has read low twice |
| start | S_RISE | 1 clk | the flip-flop sets, the ramp starts; the pulse must be seen within 4 clk |
| pulse | S_HIGH | Δt, 4-16 µs | trip resets the flip-flop; watchdog at 2048 clk (20.48 µs) |
| reset | S_RESET | 32 clk (0.32 µs) | Cref emptied below 0.1 mV; ready returns |

Power-up (rst_n released) to ready: about 20 µs at the typical corner (2 µs of bias wait, then
18.2 µs of settle, trim and guard). One conversion, conv to ready again: Δt plus about 0.4 µs.
Conversion window (reset, ramp and delay together): see the characteristics table.

## Trim

The comparator is a pMOS pair with a degenerated, split tail. Five binary cells steer currents of
Iref/4 × 2^k into one source or the other through Rs (rhigh 14.3 kΩ + rppd 4.7 kΩ, whose opposite
temperature coefficients keep the step flat), so a step is I·Rs: about 0.8 mV, a range of about
±12 mV. At power-up, with cal = 1, switches tie both inputs to Vref and the logic runs a five-bit
successive approximation on trip. The code holds for the whole power cycle: the rows offset_cross_hot
and offset_cross_cold trim at one end of 0-100 C and read at the other. trim_code reports the code.

![offset before and after trim](plot_offset.png)

*Comparator input offset before and after the start-up trim over 30 fixed mismatch seeds, typical
corner, 27 C (rows offset_untrimmed and offset); the logic trims through d_cosim. Run named under
the plot.*

## Curves

![pulse width against temperature](plot_dt.png)

*Δt against temperature at the three corners: the model at every degree (lines) and the whole IP on
transistors at 0, 50, 100 C (circles), extracted core. From the model's records.*

![linearity error](plot_linearity.png)

*Error against each corner's endpoint line, 0 to 100 C at every degree, on the model, with the
extracted (solid) and schematic (dashed) core. From the model's records.*

![start-up of Iref](plot_startup.png)

*A copy of Iref after a 1 µs vdda ramp from 0 V at 27 C, the three corners' processes and supplies,
extracted core with the real comparator as its load (bench startup of the run named under the plot).*

![drawn timing core](notch_core_layout.png)

*The drawn timing core, about 231 × 174 µm (layout/plot_core.py from the GDS of layout/notch_core.py).*

## Integration rules

- rst_n stays low until vdda has reached 1.08 V and goes low again whenever vdda dips below it.
  bgood is a second guard: it rises only with Iref up and vdda high enough for the comparator and the
  generator, with 18-97 mV of hysteresis.
- Convert the count N into temperature through the line of the part's calibration: with no trim,
  the typical corner's line from the model (make demo prints it); with one point, that line's slope
  through the part's own count at the calibration temperature; with two points, the part's own line.
- error describes the last conversion; it stays until the next conversion ends normally; rst_n
  clears it. A conversion cut by rst_n has no valid status.
- Digital inputs enter the analog blocks through an inverter on vdda: vdda and vddd may sit anywhere
  in 1.08-1.32 V, independently.
- The comparator and the pulse block are not drawn yet: their wires carry estimates (0.1 fF/µm,
  netlist/notch_wires.sp). Keep switching lines away from ramp and vref, and give the IP a quiet vdda.
- The logic is one synchronous block on clk with asynchronous reset; its inputs from the analog side
  pass two-flop synchronisers. The flow row gives its size and timing.

## Logic and its flow

The logic bench (tb/) runs notch_ctrl in Icarus around tb/notch_analog_bm.sv, a timing model of the
analog side that also serves an SoC team as the IP's simulation view (the README says what it
models and leaves out), with a reset test that fails on any unknown output. flow/ takes notch_ctrl
through the kit's stock OpenROAD flow with the slow and fast Liberty and a 5% derate; see the
characteristics table for its rows, and the README for cell count, area and run time.

## What is not met

<!-- open: begin -->
<!-- open: end -->
