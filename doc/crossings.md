# Crossings and recorded runs

CI runs every row at the three corners of the specification (typical, slow, fast). Before the
corners count as closed, each block's shortest bench also runs once at the crossings that the
specification's ranges allow, and the whole IP runs through supply sequences that are too long for
CI. Both are make targets, and their results are kept here, failures too.

## Crossings

`make crossings` writes `build/crossings/notch.toml` (signoff/notch.toml with the corners of
`tests/cases/crossings.toml`) and runs, at each added corner and its own temperature, the benches
convert, startup, loop, comp and system without mismatch, and offset with two fixed-seed samples.

| corner | process | vdda / vddd (V) | passives | temp (C) | why |
|---|---|---|---|---|---|
| ss_hot | ss | 1.08 / 1.08 | wcs | 100 | slow process hot (slow itself is ss at 0 C) |
| ff_cold_low | ff | 1.08 / 1.08 | bcs | 0 | fast process cold at low supply |
| ff_hot_low | ff | 1.08 / 1.08 | bcs | 100 | fast and hot at low supply |
| sf_cold, sf_hot | sf | 1.2 / 1.2 | typical | 0, 100 | skewed process, both ends |
| fs_cold, fs_hot | fs | 1.2 / 1.2 | typical | 0, 100 | skewed process, both ends |
| fs_cold_high | fs | 1.32 / 1.32 | bcs | 0 | where a conversion once stopped on "timestep too small" |
| ss_bcs | ss | 1.08 / 1.08 | bcs | 0 | passives against transistors |
| ff_wcs | ff | 1.32 / 1.32 | wcs | 100 | passives against transistors |
| vdda_low | tt | 1.08 / 1.32 | typical | 27 | supplies apart |
| vdda_high | tt | 1.32 / 1.08 | typical | 27 | supplies apart |

### On the final netlists (commit ebf70f2)

Run on 2026-12-25 on commit ebf70f2 (the netlists of c57d681: composite comparator units, pair W/L
60, the inverters on vbi with 2 pF), `make crossings` in two halves of six corners at once (13.9 min
of wall time each, 47 CPU-min in all), one ngspice thread a run; the comparator bench again at the
twelve crossings after its kick figure was marked as printed (below). The system bench's figures
are its first conversion's, except the current change and the ramp step, which are the larger of
its two conversions'.

| corner | window (us) | pulse (us) | Vref (mV) | Iref (nA) | startup (%) | PM (deg) | comp delay (ns) | decide (us) | kick (uV) | offset after trim (mV) | count error | pulse error (ns) | repeat (ns) | delay in IP (ns) | ramp step (mV) | current change over the ramp (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 9.74 | 9.42 | 300 | 156 | 0.0071 | 91.6 | 79 | 0.21 | 0.46 | 0.39, -0.31 | 0.26 | 13.2 | 1.65 | 103 | -0.22 | -0.22 |
| ff_cold_low | 8.81 | 8.49 | 334 | 158 | 0.0012 | 91.8 | 69 | 0.18 | 0.47 | -0.21, 0.36 | 0.65 | 12.8 | 2.09 | 91 | -0.19 | -0.31 |
| ff_hot_low | 4.29 | 3.97 | 170 | 175 | 0.0185 | 90.7 | 72 | 0.19 | 0.39 | -0.00, 0.18 | 0.89 | 7.2 | 0.25 | 87 | -0.18 | -0.35 |
| sf_cold | 12.85 | 12.53 | 442 | 157 | 0.0293 | 91.3 | 73 | 0.19 | 0.66 | 0.10, -0.03 | 0.76 | 26.4 | 2.10 | 99 | -0.52 | -0.08 |
| sf_hot | 7.58 | 7.26 | 268 | 166 | 0.0265 | 91.4 | 79 | 0.21 | 0.33 | 0.20, -0.08 | 0.15 | 20.8 | 1.63 | 99 | -0.56 | +0.45 |
| fs_cold | 11.18 | 10.86 | 366 | 150 | 0.0085 | 91.9 | 77 | 0.20 | 0.27 | 0.04, 0.09 | 0.92 | 8.3 | 2.40 | 107 | -0.12 | -0.30 |
| fs_hot | 5.76 | 5.43 | 196 | 162 | 0.0342 | 91.1 | 80 | 0.21 | 0.22 | 0.22, -0.01 | 0.47 | 3.1 | 1.25 | 104 | -0.09 | -0.43 |
| fs_cold_high | 9.52 | 9.20 | 371 | 162 | 0.0014 | 91.5 | 75 | 0.19 | 0.21 | -0.13, 0.28 | 0.19 | 8.3 | 2.07 | 100 | -0.15 | -0.34 |
| ss_bcs | 11.61 | 11.29 | 486 | 173 | 0.1195 | 91.6 | 74 | 0.17 | 5.92 | -0.05, 0.12 | 0.73 | 22.5 | 2.30 | 92 | -0.21 | -0.41 |
| ff_wcs | 5.51 | 5.19 | 157 | 150 | 0.0631 | 90.9 | 85 | 0.23 | 0.36 | 0.40, -0.21 | 0.27 | 7.6 | 1.62 | 118 | -0.16 | -0.23 |
| vdda_low | 10.59 | 10.27 | 358 | 156 | 0.0152 | 91.7 | 73 | 0.19 | 0.57 | 0.10, 0.01 | 0.76 | 20.8 | 2.20 | 97 | -0.17 | -0.26 |
| vdda_high | 10.57 | 10.25 | 358 | 156 | 0.0064 | 91.6 | 80 | 0.21 | 0.22 | 0.12, 0.02 | 0.69 | 5.2 | 2.40 | 109 | -0.21 | -0.26 |

Limits: window 20 us (stretch 10 us), startup 1 %, phase margin 45 deg, comparator delay 200 ns,
decide 2 us, kick 0.1 mV, offset ±1 mV, count error 1 count, pulse error 25 ns, repeat 5 ns, delay
in the IP 200 ns.

What missed on the final netlists:

- **Pulse error at sf_cold: 26.4 ns against 25 ns** (first conversion; the second reads 24.2 ns).
  The waveforms show the ramp's line starting 0.52 mV below 0 V and the ramp 0.26 mV below its
  line at the crossing, and Vref 9-19 mV low at each conversion's start after the ramp's reset
  (design failures). Not mended; it stands in the pending list with its figure. The count error
  there is 0.76.
- **The current change over the ramp exceeds its 0.3 % budget at six crossings** (0.31-0.45 %:
  ff_cold_low -0.31, ff_hot_low -0.35, sf_hot +0.45, fs_hot -0.43, fs_cold_high -0.34, ss_bcs
  -0.41; fs_cold reads -0.297). It is a budget of the row pulse_crossing, not a row: its effect on
  the pulse is inside that row's figure, which compares the pulse with the ramp's own crossing time
  on its mid-ramp line. At those six crossings the pulse error reads 3.1-22.5 ns, within 25 ns.
- The stretch window (10 us) is missed at sf_cold, fs_cold, ss_bcs, vdda_low and vdda_high
  (10.57-12.85 us), as at the typical and slow corners; the 10 us window is the next planned change.

In the first run of this table signoff did not judge the comparator bench's kick at eleven
crossings ('not measured': 0.2-0.7 uV against the 0.1 mV limit, "so it seems not to be printed in
mV"); it judged it at ss_bcs (5.9 uV). In CI the slow corner's 4.3 uV stands among the three
corners' values and the row was judged. The comparator bench now marks kick_mv as printed
(signoff/notch.toml), and its rerun at the twelve crossings judged the kick met at each, with the
same figures as the first run.

### Earlier runs

Run on 2026-12-24 on the netlists of commit 7a34b60 (schematics with the wire estimates), with
the conversion and system benches of this change. CPU time 62 min for the twelve corners, on one
ngspice thread a run.

| corner | window (us) | pulse (us) | Vref (mV) | Iref (nA) | startup (%) | PM (deg) | comp delay (ns) | step (mV) | offset after trim (mV) | count error | pulse error (ns) | repeat (ns) | delay in IP (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 9.72 | 9.40 | 298 | 156 | 0.0036 | 91.1 | 93 | 0.85 | -0.39, 0.13 | 0.40 | **27.0** | 1.94 | 115 |
| ff_cold_low | 8.78 | 8.46 | 332 | 158 | 0.0005 | 91.3 | 77 | 0.66 | 0.25, -0.13 | 0.20 | **26.1** | 1.16 | 98 |
| ff_hot_low | 4.28 | 3.96 | 169 | 175 | 0.0002 | 90.2 | 82 | 0.64 | 0.09, -0.30 | 0.26 | 9.4 | 0.47 | 95 |
| sf_cold | 12.81 | 12.49 | 440 | 157 | 0.0027 | 90.8 | **no value** | 0.84 | -0.10, 0.22 | 0.88 | **30.9** | 1.60 | 106 |
| sf_hot | 7.57 | 7.25 | 266 | 166 | 0.0009 | 90.9 | 89 | 0.75 | -0.17, -0.09 | 0.54 | 11.0 | 1.32 | 108 |
| fs_cold | 11.15 | 10.83 | 364 | 150 | 0.0011 | 91.4 | 85 | 0.80 | 0.01, 0.18 | 0.15 | **37.6** | 1.50 | 114 |
| fs_hot | 5.74 | 5.42 | 194 | 162 | 0.0001 | 90.6 | 91 | 0.74 | -0.11, -0.06 | 0.53 | 18.6 | 0.90 | 113 |
| fs_cold_high | 9.49 | 9.17 | 369 | 162 | 0.0001 | 91.0 | 82 | 0.68 | 0.18, -0.09 | 0.36 | **34.3** | 1.15 | 106 |
| ss_bcs | 11.56 | 11.24 | 484 | 173 | 0.043 | 90.9 | 83 | 0.72 | 0.15, 0.05 | 0.51 | **35.9** | 1.40 | 100 |
| ff_wcs | 5.50 | 5.18 | 156 | 150 | 0.0002 | 90.4 | 93 | 0.84 | -0.24, 0.17 | 0.28 | 10.1 | 0.67 | 122 |
| vdda_low | 10.56 | 10.24 | 356 | 156 | 0.0019 | 91.2 | 83 | 0.79 | -0.07, 0.11 | 0.22 | 24.5 | 1.70 | 105 |
| vdda_high | 10.54 | 10.22 | 357 | 156 | 0.0009 | 91.2 | 88 | 0.79 | -0.06, 0.12 | 0.13 | **38.7** | 1.50 | 116 |

Limits: window 20 us (stretch 10 us), startup 1 %, phase margin 45 deg, offset ±1 mV, count error
1 count, and the whole-IP checks of the system bench, pulse error 25 ns, repeat 5 ns and delay
200 ns. The comparator's delay and step come from its own bench; the delay in the IP is read in the
system run from the ramp meeting Vref to trip, with the trimmed offset in it.

What missed on those netlists:

- **Pulse error, 7 of 12 corners (26-39 ns against 25 ns).** The ramp started with a step of 0.5
  to 1.7 mV, so the pulse was shorter than Vref over the ramp's slope by that step's time. The same step made the row
  miss at typical and slow.
- **The comparator bench gave no value at sf_cold** (its operating point failed, "timestep too
  small"). The comparator worked in the system run at that corner (delay 106 ns, count error
  0.88). Open, in the comparator bench.
- The stretch window (10 us) is missed at sf_cold, ss_bcs, fs_cold, vdda_low and vdda_high, as at
  the typical and slow corners.

Every other figure met its limit.

Commit d8bff92 lets the charging current idle into vss, and the system bench was run again at the
twelve crossings on it (commit 1e20b91, 2026-12-24). The ramp's step is now -0.06 to -0.50 mV and
every whole-IP row is met:

| corner | count error | pulse error (ns) | repeat (ns) | delay in IP (ns) | ramp step (mV) | current change over the ramp (%) |
|---|---|---|---|---|---|---|
| ss_hot | 0.28 | 11.1 | 1.42 | 115 | -0.16 | -0.24 |
| ff_cold_low | 0.89 | 10.6 | 1.81 | 98 | -0.11 | -0.34 |
| ff_hot_low | 0.63 | 6.2 | 0.09 | 96 | -0.15 | -0.28 |
| sf_cold | 0.33 | 23.3 | 1.90 | 106 | -0.42 | -0.10 |
| sf_hot | 0.88 | 19.0 | 1.34 | 108 | -0.50 | +0.39 |
| fs_cold | 0.62 | 6.2 | 2.30 | 114 | -0.06 | -0.33 |
| fs_hot | 0.23 | 1.9 | 1.03 | 113 | -0.06 | -0.38 |
| fs_cold_high | 0.59 | 6.4 | 1.91 | 106 | -0.09 | -0.37 |
| ss_bcs | 0.21 | 20.1 | 2.00 | 100 | -0.11 | -0.44 |
| ff_wcs | 0.71 | 6.6 | 1.46 | 122 | -0.14 | -0.17 |
| vdda_low | 0.58 | 18.5 | 1.90 | 105 | -0.10 | -0.30 |
| vdda_high | 0.36 | 2.7 | 2.20 | 116 | -0.14 | -0.29 |

The current change over the ramp exceeds its 0.3 % budget at seven crossings (up to 0.44 % at
ss_bcs), and sf_cold keeps only 1.7 ns of the pulse error's margin; both are open in the core.

The convert bench converged at all twelve corners here. Over the full 0-100 C sweep of the
conversion bench at 13 corners, 1-3 of about 140 conversions a sweep stop on "timestep too small"
at a node held at a rail (run, start, cal, or a bench buffer's inner node) when a logic edge kicks
it, whatever the solver settings; see doc/failures.md.

## Crossing times against the time step

Every crossing time is read by ngspice's `meas ... when`, which interpolates between time points;
what moved with the step was the solution itself. With ngspice's default truncation-error control
(trtol = 7) the conversion's pulse read 5 ns shorter at slow, 0 C with the 10 ns step than with 5 ns
(15 500.0 against 15 504.9 ns) and 5.8 ns shorter at fast, 100 C (3 972.2 against 3 978.0 ns;
3 980.5 ns with a 1 ns step), while the ramp's own 20-80 % times did not move: the steps stayed
long while the comparator switched. The conversion fixture, the system bench and the model's delay
and noise runs now set trtol = 1 (doc/failures.md). Each bench takes its step as a parameter
(`tstep` for convert and linearity, `tmax` for system, `t_step` for the model bench, whose delay
runs take half of it), and the table gives each figure at the step as is and halved.

Runs of 2026-12-24, benches of commit 5e2427e, model of commit 253cd07, netlists as merged from
main at 0d3dcda; each run is nominal (`--samples 0`), one ngspice thread:

- `signoff sim signoff/notch.toml convert --corner slow --at temp=0 --at tstep=10n --samples 0`,
  the same with `tstep=5n`, and both at `--corner fast --at temp=100`;
- `signoff sim signoff/notch.toml system --corner slow --at temp=0 --at tmax=10n --samples 0`,
  the same with `tmax=5n`, and both at `--corner fast --at temp=100`;
- `signoff sim signoff/notch.toml linearity --corner slow --at tstep=10n --samples 0`, the same
  with `tstep=5n`, and both at `--corner fast` (eleven conversions, 0 to 100 C, each);
- `signoff sim signoff/notch.toml model --corner slow` and the same with `--at t_step=5n`, and
  both at `--corner fast` (extracted core; with MODEL_WORKERS=2).

Times in the first rows are taken from the measures' own crossing times (t_pr, t_pf, t_st, t_rst,
t20, t80 in the run logs), the rest as the benches print them.

| bench | corner, temperature | figure | step as is (10 ns) | step halved (5 ns) | difference |
|---|---|---|---|---|---|
| convert | slow, 0 C | pulse, t_pf - t_pr (ns) | 15504.07 | 15504.21 | 0.14 |
| convert | slow, 0 C | start to pulse fall, window less guard (ns) | 15504.70 | 15504.84 | 0.14 |
| convert | slow, 0 C | reset, pulse fall to Cref < 0.1 mV (ns) | 149.28 | 149.28 | 0.00 |
| convert | slow, 0 C | ramp 20-80 % time, Iref's reading (ns) | 9185.00 | 9185.00 | 0.00 |
| convert | fast, 100 C | pulse, t_pf - t_pr (ns) | 3980.43 | 3980.51 | 0.08 |
| convert | fast, 100 C | start to pulse fall, window less guard (ns) | 3980.69 | 3980.77 | 0.08 |
| convert | fast, 100 C | reset, pulse fall to Cref < 0.1 mV (ns) | 77.25 | 77.25 | 0.00 |
| convert | fast, 100 C | ramp 20-80 % time, Iref's reading (ns) | 2298.49 | 2298.48 | 0.01 |
| system | slow, 0 C | pulse 1 (ns) | 15501.41 | 15501.54 | 0.13 |
| system | slow, 0 C | pulse 2 (ns) | 15498.75 | 15498.92 | 0.17 |
| system | slow, 0 C | delay_ns (ns) | 116.01 | 116.14 | 0.13 |
| system | slow, 0 C | pulse_error_ns (ns) | 17.16 | 17.20 | 0.03 |
| system | slow, 0 C | repeat_ns (ns) | 2.70 | 2.60 | 0.10 |
| system | slow, 0 C | count_1 (counts) | 1550 | 1550 | 0 |
| system | slow, 0 C | count_2 (counts) | 1549 | 1549 | 0 |
| system | fast, 100 C | pulse 1 (ns) | 3978.46 | 3978.56 | 0.10 |
| system | fast, 100 C | pulse 2 (ns) | 3977.23 | 3977.34 | 0.11 |
| system | fast, 100 C | delay_ns (ns) | 102.87 | 102.98 | 0.11 |
| system | fast, 100 C | pulse_error_ns (ns) | 6.51 | 6.42 | 0.09 |
| system | fast, 100 C | repeat_ns (ns) | 1.23 | 1.22 | 0.01 |
| system | fast, 100 C | count_1 (counts) | 397 | 397 | 0 |
| system | fast, 100 C | count_2 (counts) | 397 | 397 | 0 |
| linearity | slow, 0 C | pulse (ns) | 15503.80 | 15503.93 | 0.13 |
| linearity | slow, 100 C | pulse (ns) | 9434.89 | 9435.01 | 0.12 |
| linearity | slow, 10 C (largest move of the eleven) | pulse (ns) | 14926.68 | 14926.87 | 0.19 |
| linearity | slow, 0-100 C | error_c (C) | 1.3339 | 1.3338 | 0.0002 |
| linearity | fast, 0 C | pulse (ns) | 8489.08 | 8489.15 | 0.07 |
| linearity | fast, 100 C | pulse (ns) | 3980.43 | 3980.51 | 0.08 |
| linearity | fast, 90 C (largest move of the eleven) | pulse (ns) | 4395.16 | 4395.28 | 0.12 |
| linearity | fast, 0-100 C | error_c (C) | 1.4169 | 1.4173 | 0.0004 |
| model | slow | dt_transistors_ns_0 (ns) | 15503.80 | 15503.90 | 0.10 |
| model | slow | dt_model_ns_0 (ns) | 15501.35 | 15501.36 | 0.01 |
| model | slow | dt_transistors_ns_100 (ns) | 9434.89 | 9435.01 | 0.12 |
| model | slow | t_d_ns_0 (ns) | 120.29 | 120.30 | 0.01 |
| model | slow | linearity_transistors_c (C) | 1.3339 | 1.3338 | 0.0001 |
| model | slow | linearity_c (C) | 1.3342 | 1.3345 | 0.0003 |
| model | slow | lin_gap_c (C) | 0.0002 | 0.0007 | 0.0005 |
| model | slow | error_pct (%) | 0.0179 | 0.0183 | 0.0004 |
| model | fast | dt_transistors_ns_100 (ns) | 3980.43 | 3980.51 | 0.08 |
| model | fast | dt_model_ns_100 (ns) | 3978.32 | 3978.39 | 0.07 |
| model | fast | dt_transistors_ns_0 (ns) | 8489.08 | 8489.15 | 0.07 |
| model | fast | t_d_ns_100 (ns) | 105.04 | 105.11 | 0.07 |
| model | fast | linearity_transistors_c (C) | 1.4169 | 1.4173 | 0.0004 |
| model | fast | linearity_c (C) | 1.4485 | 1.4483 | 0.0002 |
| model | fast | lin_gap_c (C) | 0.0316 | 0.0310 | 0.0006 |
| model | fast | error_pct (%) | 0.0529 | 0.0531 | 0.0002 |

No figure moved by more than 0.2 ns (the limit asked is 1 ns); a host count did not move.

## Headroom

`make headroom` runs bench/headroom.sp on the schematic (`signoff sim ... --schematic`, so that
every device can be probed) at the five corners of `tests/cases/headroom.toml` and at 0, 50 and
100 C each: 15 runs. The corners are the specification's three (tt 1.2 V, ss 1.08 V, ff 1.32 V
with their passives) and the skewed processes at the supply end where each has least headroom
(sf at 1.08 V, fs at 1.32 V, typical passives). In each run the core charges Cref with the ramp
held at Vref (the end of a ramp) and the comparator sits at its threshold at code 16 in
conversion: the deck closes a loop around the comparator for its one operating point and checks
that point's threshold against a transient triangle after it opens the loop (at most 0.1 mV
apart). The run prints VDS - VDsat (PSP's vsat), VDS, VDsat and the drain current of each listed
kit device's inner instance.

Each device is judged by its role in `tests/cases/headroom.toml` (the design review's R6-5):

- saturated: a current source, the cascode of a copy, or a gain device at the threshold (the pair,
  the inverters' pull-downs): VDS - VDsat at least 50 mV in all 15 runs;
- diode: VDS = VGS by construction, not judged;
- held: a copy held at its diode's VDS (XNb, XNi1-5, the comparator load's copy at balance), a
  diode's own cascode (XP3c, judged by the charging copy's and Vref's copy's currents against the
  diode XP3, as its VSD sets theirs), and the comparator's tail and trim composites (the lower
  and the upper device of each): the drain current against the diode's from the same run, within
  0.5 % in the signal path and 2 % for bias copies;
- level: the supply level's input branch, judged by the level rows (level_on,
  level_on_mismatch, level_fall_mismatch, level_hysteresis, level_trim).

The script fails on any miss, on a device without a role or a role for a device the deck does not
list, and on a run it cannot read. Not listed, because they are not meant to be saturated:
switches and logic, the comparator's R-2R ladders (their split is exact at any VDS while the legs
end at one potential), the core's triode device XN1, the always-on XPon (its current follows vdda
on purpose), the start-up devices (off once started) and both sides of the bias-good and
supply-level current comparators (one side is in triode once the decision is taken).

Run of `make headroom` on 2026-12-25 on the netlists of commit ebf70f2 (those of c57d681): 113
devices in 15 runs, 88 judged (30 saturated, 58 held), 25 not judged here (diodes and the level's
branch), none missed. Copies of one device share a row with their worst member; the detail gives a
held device's own VDS - VDsat where its current error is worst.

| device | role | least margin (mV) or largest current error (%) | limit | where | detail |
|---|---|---|---|---|---|
| xcore.xp3 | diode | not judged | | | |
| xcore.xp3c | held (signal) | +0.052 | within 0.5 | hr_fast, 100 C | xcore.xpch against xcore.xp3; xp3c's own VDS - VDsat -49 mV |
| xcore.xp1a | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xp1ac | saturated | 241 | >= 50 | hr_slow, 100 C | VDS 377, VDsat 136 mV |
| xcore.xp1b | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xp1bc | saturated | 241 | >= 50 | hr_slow, 100 C | VDS 377, VDsat 136 mV |
| xcore.xp4 | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xp4c | saturated | 205 | >= 50 | hr_slow, 0 C | VDS 307, VDsat 102 mV |
| xcore.xpb | diode | not judged | | | |
| xcore.xpr | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xprc | saturated | 328 | >= 50 | hr_slow, 0 C | VDS 429, VDsat 102 mV |
| xcore.xpl | level | the level rows | | | |
| xcore.xplu | level | the level rows | | | |
| xcore.xplr | level | the level rows | | | |
| xcore.xpn | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xpnc | saturated | 205 | >= 50 | hr_slow, 0 C | VDS 307, VDsat 102 mV |
| xcore.xpch | saturated | 52 | >= 50 | hr_fast, 0 C | VDS 171, VDsat 119 mV |
| xcore.xpchc | saturated | 306 | >= 50 | hr_slow, 0 C | VDS 408, VDsat 102 mV |
| xcore.xn2 | diode | not judged | | | |
| xcore.xn4 | diode | not judged | | | |
| xcore.xn3 | saturated | 108 | >= 50 | hr_fast, 100 C | VDS 241, VDsat 133 mV |
| xcore.xn4c | diode | not judged | | | |
| xcore.xn3c | saturated | 122 | >= 50 | hr_slow, 0 C | VDS 220, VDsat 99 mV |
| xcore.xnb | held (bias) | +1.443 | within 2.0 | hr_fast, 100 C | xcore.xnb against xcore.xn4; xnb's own VDS - VDsat -31 mV |
| xcore.xnbc | saturated | 100 | >= 50 | hr_slow, 0 C | VDS 230, VDsat 130 mV |
| xcore.xnr2 | diode | not judged | | | |
| xcore.xnr1 | diode | not judged | | | |
| xcore.xnd0 | diode | not judged | | | |
| xcore.xnl | level | the level rows | | | |
| xcore.xnbdc | diode | not judged | | | |
| xcore.xnbd | diode | not judged | | | |
| xcore.xni1-xni5 | held (bias) | +1.805 | within 2.0 | hr_fast, 100 C | xcore.xni1 against xcore.xnbd; xni1's own VDS - VDsat -29 mV |
| xcore.xni1c-xni5c | saturated | 240 | >= 50 | hr_slow, 0 C | VDS 368, VDsat 129 mV, xni5c |
| xcomp.xlb0-xlb3 | diode | not judged | | | |
| xcomp.xlc0-xlc3 | diode | not judged | | | |
| xcomp.xib | diode | not judged | | | |
| xcomp.xic | diode | not judged | | | |
| xcomp.xtu0-xtu15 | held (signal) | -0.210 | within 0.5 | hr_slow, 0 C | xcomp.xtu0 against xcomp.xlb0; xtu0's own VDS - VDsat -29 mV |
| xcomp.xtc0-xtc15 | held (signal) | -0.212 | within 0.5 | hr_slow, 0 C | xcomp.xtc0 against xcomp.xlb0; xtc0's own VDS - VDsat 27 mV |
| xcomp.xm1-xm2 | saturated | 80 | >= 50 | hr_fast, 100 C | VDS 215, VDsat 135 mV, xm1 |
| xcomp.xi1u0-xi1u1 | held (bias) | +1.030 | within 2.0 | hr_fast, 0 C | xcomp.xi1u0 against xcomp.xib; xi1u0's own VDS - VDsat -59 mV |
| xcomp.xi1c0-xi1c1 | saturated | 493 | >= 50 | hr_slow, 0 C | VDS 593, VDsat 100 mV, xi1c0 |
| xcomp.xi2u0-xi2u3 | held (bias) | +0.558 | within 2.0 | hr_fast, 0 C | xcomp.xi2u0 against xcomp.xib; xi2u0's own VDS - VDsat -59 mV |
| xcomp.xi2c0-xi2c3 | saturated | 318 | >= 50 | hr_sf_low, 100 C | VDS 453, VDsat 135 mV, xi2c0 |
| xcomp.xc4u0-xc4u3 | held (signal) | -0.234 | within 0.5 | hr_slow, 0 C | xcomp.xc4u0 against xcomp.xlb0; xc4u0's own VDS - VDsat -29 mV |
| xcomp.xc4c0-xc4c3 | held (signal) | -0.235 | within 0.5 | hr_slow, 0 C | xcomp.xc4c0 against xcomp.xlb0; xc4c0's own VDS - VDsat 18 mV |
| xcomp.xc3u0-xc3u1 | held (signal) | -0.221 | within 0.5 | hr_slow, 0 C | xcomp.xc3u0 against xcomp.xlb0; xc3u0's own VDS - VDsat -29 mV |
| xcomp.xc3c0-xc3c1 | held (signal) | -0.222 | within 0.5 | hr_slow, 0 C | xcomp.xc3c0 against xcomp.xlb0; xc3c0's own VDS - VDsat 23 mV |
| xcomp.xi1n | saturated | 78 | >= 50 | hr_fast, 100 C | VDS 226, VDsat 149 mV |
| xcomp.xi2n | saturated | 378 | >= 50 | hr_sf_low, 100 C | VDS 540, VDsat 162 mV |
| xcomp.xml1 | diode | not judged | | | |
| xcomp.xml2 | held (signal) | -0.311 | within 0.5 | hr_slow, 100 C | xcomp.xml2 against xcomp.xml1; xml2's own VDS - VDsat 104 mV |

Threshold of each run's operating point against its transient's: 0.065 mV apart at most (at most 0.1).

What the margins say:

- The core's cascoded pMOS copies keep 52 mV at ff, 1.32 V, 0 C, 2 mV above the bar.
- XP3c sits 49 mV below its VDsat at ff, 100 C, as before, but the copies it sets read within
  0.052 % of the diode's current; the weak-inversion bias sinks XNb and XNi1-5, 29-31 mV below
  VDsat, hold 1.44 % and 1.81 % against 2 %.
- The comparator's composite units read within 0.21-0.24 % of their diodes' current at slow, 0 C,
  the worst point. Their upper devices keep only 18-27 mV above VDsat there (the tail's upper device has
  123 mV of the 0.216 V between vdda and ts1, its lower device the other 93 mV): a composite sits
  near its knee
  at ss, 1.08 V, 0 C, as the row level_trim_mismatch also shows (its step is about 1.3 % smaller
  at the rise of bgood than at 1.32 V; out of reach, in the pending list).
- The comparator load's copy reads within 0.31 % of the diode's current at slow, 100 C (its own
  margin 104 mV).

## The comparator at the crossings (composite units)

The comparator bench takes its thresholds from triangles after a powered-up start (no operating
points). It ran once at each crossing at the corner's own temperature, on commit ebf70f2 with its
kick marked as printed (the netlists of c57d681), 2026-12-25, one ngspice thread a run, 22 CPU-min
for the twelve corners. Every figure has a value and meets its row; each equals the one of the
earlier run on 8fdd86a's comparator, which is the same netlist.

| corner | decide (us) | delay (ns) | delay change (ns) | step at 1.08 V (%) | tail at 1.08 V (%) | transition (LSB) | kick (uV) | edges a side |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.213 | 79.3 | 7.15 | 99.44 | 99.46 | 0.923 | 0.46 | 1 |
| ff_cold_low | 0.176 | 69.5 | 6.75 | 99.52 | 99.53 | 0.924 | 0.47 | 1 |
| ff_hot_low | 0.187 | 71.6 | 5.73 | 99.24 | 99.26 | 0.922 | 0.39 | 1 |
| sf_cold | 0.189 | 73.0 | 5.61 | 99.44 | 99.45 | 0.925 | 0.66 | 1 |
| sf_hot | 0.210 | 78.6 | 6.96 | 99.47 | 99.49 | 0.923 | 0.33 | 1 |
| fs_cold | 0.197 | 76.7 | 7.60 | 99.46 | 99.47 | 0.926 | 0.27 | 1 |
| fs_hot | 0.209 | 80.3 | 6.91 | 99.31 | 99.33 | 0.921 | 0.22 | 1 |
| fs_cold_high | 0.190 | 75.0 | 7.04 | 99.46 | 99.47 | 0.926 | 0.21 | 1 |
| ss_bcs | 0.170 | 73.9 | 2.46 | 99.19 | 99.30 | 0.909 | 5.92 | 1 |
| ff_wcs | 0.229 | 85.5 | 6.28 | 99.17 | 99.19 | 0.922 | 0.36 | 1 |
| vdda_low | 0.189 | 72.6 | 6.72 | 99.48 | 99.49 | 0.931 | 0.57 | 1 |
| vdda_high | 0.208 | 80.0 | 6.90 | 99.48 | 99.49 | 0.935 | 0.22 | 1 |

Limits: decide 2 us, delay 200 ns, delay change 10 ns, step and tail 99-101 %, transition
1 ± 0.25 LSB, kick 0.1 mV (here in uV); edges a side is the most trip edges on one side of any threshold
triangle (0.1 mV/us). With the previous comparator the same bench gave no decide or kick figure at
ss_bcs, where trip oscillated near its threshold, and 98.81 % for the step there.

The three major transitions read 0.91-0.94 LSB at every corner, and alike at each: the ladders'
weights stand about 1 % above the whole units' (an estimate from the transitions, not measured
apart).

`make comp-unit` runs one composite copy, its drain held at the tail's 0.864 V, against four
composite diodes on the core's ibp sink, at 1.08 V against 1.32 V, 0 C:

| corner | sink (%) | copy against its diode (%) | copy (%) | diode VSG (mV) | lower device VSD (mV) |
|---|---|---|---|---|---|
| slow | 99.54 | 99.79 | 99.33 | 465 | 93 |
| ss with bcs passives | 99.54 | 99.78 | 99.33 | 473 | 96 |

## Recorded system runs

`make records` (or one of `make record-ramp`, `record-ramp-early`, `record-late`, `record-dip`,
`record-dip-conv`) runs the whole IP with its logic at typical, slow and fast. Each run prints
`failures = 0` when it passes: no error where none is due, bgood steady once it has risen, and the
judged conversion within the system bench's limits (pulse error 25 ns, delay 200 ns, count error
1 count).

Run on 2026-12-25 on commit ebf70f2 (the netlists of c57d681, the logic's re-trim after the 1 ms
dwell), `make records` (10.6 min of wall time, 26 CPU-min), one ngspice thread a run. All fifteen
runs pass.

| run | corner | trim code | bgood (µs) | ready (µs) | other checks | pulse (µs) | pulse error (ns) | delay (ns) | count error | failures |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ms ramp, rst_n at 1.08 V | typical | 16 | 763.3 | 918.3 | bgood fell: no | 10.259 | 21.2 | 103 | 0.90 | 0 |
|  | slow | 16 | 953.4 | 1018.3 | bgood fell: no | 15.497 | 22.1 | 109 | 0.70 | 0 |
|  | fast | 16 | 694.1 | 836.5 | bgood fell: no | 3.973 | 0.6 | 97 | 0.30 | 0 |
| 1 ms ramp, rst_n at 2 us | typical | 16 | 763.3 | 781.6 | bgood fell: no | 10.259 | 21.2 | 103 | 0.90 | 0 |
|  | slow | 16 | 953.4 | 971.7 | bgood fell: no | 15.496 | 22.1 | 109 | 0.60 | 0 |
|  | fast | 16 | 694.1 | 712.5 | bgood fell: no | 3.973 | 0.6 | 97 | 0.30 | 0 |
| vdda 100 us after vddd, rst_n at 2 us | typical | 16 | 101.1 | 119.4 | failures before vdda: 0 | 10.259 | 12.6 | 103 | 0.89 | 0 |
|  | slow | 16 | 101.7 | 120.0 | failures before vdda: 0 | 15.497 | 19.4 | 109 | 0.72 | 0 |
|  | fast | 16 | 100.8 | 119.0 | failures before vdda: 0 | 3.973 | 6.3 | 97 | 0.28 | 0 |
| dip to 0.5 V after ready | typical | 16 | - | - | bgood fell, ready again at 50.97 µs, error after the dip 0, after the next conversion 0 | 10.258 | 12.8 | 103 | 0.85 | 0 |
|  | slow | 16 | - | - | bgood fell, ready again at 51.73 µs, error after the dip 0, after the next conversion 0 | 15.496 | 19.3 | 109 | 0.65 | 0 |
|  | fast | 16 | - | - | bgood fell, ready again at 50.58 µs, error after the dip 0, after the next conversion 0 | 3.973 | 7.3 | 97 | 0.31 | 0 |
| dip to 0.5 V during a conversion | typical | 16 | - | - | bgood fell, ready again at 53.97 µs, error after the dip 1, after the next conversion 0 | 10.259 | 13.1 | 103 | 0.89 | 0 |
|  | slow | 16 | - | - | bgood fell, ready again at 54.77 µs, error after the dip 1, after the next conversion 0 | 15.497 | 20.1 | 109 | 0.72 | 0 |
|  | fast | 16 | - | - | bgood fell, ready again at 53.58 µs, error after the dip 1, after the next conversion 0 | 3.973 | 7.4 | 97 | 0.28 | 0 |

The sequences behave as specified. With rst_n released at 2 us, bgood's supply check holds the
trim until vdda is about 0.92 V (typical, fast) or 1.03 V (slow), and the trim keeps the code of
the run that waits for 1.08 V; the logic trims again at the first conversion request 1 ms after
ready. Nothing happens while vdda is missing. A dip after ready clears ready and the logic trims
again. A dip during a conversion cuts it and sets error, which stays set through the next trim and
is cleared when the next conversion ends.

Earlier runs: on commit 1e20b91 (before the comparator's composite units) all fifteen passed with
pulse errors of 6.4-19.1 ns; on 7a34b60 every sequence check passed and the pulse error missed at
typical and slow (25-45 ns), through the ramp's starting step; on 983ae7f's comparator before its
inverter bias, record-ramp-early missed its pulse error at slow (30.0 ns against 25).

## Cref 20 % larger

`make pulse-cref` runs the system bench at typical on the schematic twice: as is, and on a copy of
the tree whose Cref (XCr) is 20 % larger in the schematic alone (w = l = 59.37 µm). Run on
2026-12-24 on the netlists of commit 12e52a7 (before this change's comparator and core edits).

| Cref | pulse (µs) | Vref (mV) | delay (ns) | pulse against crossing + delay (ns) | repeat (ns) | count error |
|---|---|---|---|---|---|---|
| nominal | 10.0724 | 358.17 | 110.16 | 14.57 | 0.1 | 0.236 |
| 20 % larger | 12.0439 | 358.03 | 114.35 | 14.60 | 0.1 | 0.388 |

The pulse grows by 19.6 % and the row pulse_crossing still passes: it checks the pulse against the
ramp's own crossing time plus the comparator delay, and Cref and Iref cancel in it, as its words say.
The same run's mismatch sample 1 stopped on 'timestep too small' at 61.5 µs, after its
conversions (see the solver stalls below).

## Solver stalls

`make stalls` counts, in every ngspice run under the folders it is given (a log beside its deck),
those that logged 'timestep too small' and the bench runs that printed no figure. Over the runs of
this change:

| runs | ngspice runs | 'timestep too small' | bench runs without a figure |
|---|---|---|---|
| `.ci/run` on a clean clone of commit 69f5f15 (both configurations, faults included) | 426 | 3 (level, slow, samples 17, 18 and 25 of level_trim_mismatch, at the core's node low) | 0 (those three printed the rise before they stopped; the row has no value from them) |
| `make crossings` and the comparator's rerun at the crossings, commit ebf70f2 (`make stalls STALL_DIRS="build/crossings build/records"`) | 96 | 0 | 0 |
| `make records` and `make model-records`, commit ebf70f2 (the same count) | 699 | 2 (the model's comparator noise runs of the slow schematic mismatch samples 1 and 2, in their operating points) | 0 (the count reads the benches' run logs; the model's block runs print tables, and its two samples above gave no figure) |
| `.ci/run` on a clean clone of commit 9fc8d3e (both configurations, faults included) | 396 | 3 (level, slow, samples 17, 18 and 25 of level_trim_mismatch, at the core's node low) | 0 (those three printed the rise before they stopped; the row has no value from them) |
| `.ci/run` on a clean clone of commit 6ccb3fa (both configurations, faults included) | 359 | 1 | 0 |
| first sign-off run of the merged branches (commit 04b542b, working tree) | not counted: its folder was emptied by the next run | the comparator bench at slow, and the model's conversion at 60 C under rx_drawn_in_rhigh (xbrun.net1) | |
| `make pulse-cref` (commit 82dd22f) | 8 | 1 (system, typical, mismatch sample 1, at 61.5 µs after its conversions) | 0 |
| the helpers' runs on the three branches (their own counts) | 233 on the comparator's branch | 5 on the comparator's branch, all in operating points | 3 |

The three stalls in the CI run of 9fc8d3e are the level bench's slow mismatch samples named above
(design failures; the row stands in the pending list). The one stall in the CI run of 6ccb3fa is the comparator bench at slow, whose operating points fail at node ibp
(in the pending list). The conversion stall at a bench buffer's inner node went away with 10 aF from
every node (see the design failures). The crossings, which counted 1-3 stalls in 140 conversions
before, ran on ebf70f2 without one.
