# Notch-Thermo design

Notch-Thermo turns the die temperature into one pulse of width Δt = Cref·Vref/Iref, counted by the
host at 100 MHz. This note describes the circuit as built, with the changes that follow the review
of the first cut (comparator bias, trim step, bias-good level, error flag). Figures quoted as
"first cut" come from `signoff sim signoff/notch.toml core` at the three corners on commit d76be70
(schematic, stand-in loads).

## Blocks

| block | ports | content |
|---|---|---|
| notch_core | vdda vss ramp_en ramp vref ibp ibc bgood | generator, Vref, charging path, Cref, Nsw, bias-good with supply level, bias sinks for the comparator |
| notch_comp | vdda vss inp inn cal trim0..trim4 ibp ibc trip | local bias, degenerated pMOS pair with split tail, nMOS mirror load, steered trim into the sources, cal switches, two replica-biased inverters |
| notch_pulse | vddd vss start run trip pulse ramp_en | kit cells: DFF with D = 1, CLK = start, reset while trip is high or run is low |
| notch_wires | the nets between blocks | estimated wire capacitance of each net between blocks, with its route length |
| notch_analog | vdda vddd vss start run cal trim0..4 pulse trip bgood | the blocks wired (benches include it) |
| notch_ctrl | clk rst_n conv trip pulse bgood → cal trim[4:0] run start ready error trim_code[4:0] | synchronisers, bias-good wait, settle, SAR trim, sequencer, watchdog |

## Timing core

The generator is the self-cascode specific-current generator with voltage-follower current mirrors
(*Integrated CMOS temperature sensor*, Chapter 3): N1 (triode) under N2 (saturated), N3/N4 with
cascodes, and a pMOS mirror of unit copies (w = 2 µm, l = 4 µm, cascode w = 2 µm, l = 1 µm) at vbp
and vbpc. A kit rppd resistor from Vx adds a PTAT share, so Iref rises 4-10% over 0-100 C and
cancels the bow of Vref (first cut: Iref 154-181 nA, Vref 474 mV at slow 0 C to 168 mV at fast
100 C). Vref is made on its own unit copy by two stacked weak-inversion nMOS diodes and held by a
cap_cmim. The charging current is one cascoded unit copy, steered by an nMOS pair into the ramp
(ramp_en high) or straight into vss while idle (a dump diode at mid-ramp, in the first cut, left
a step at the ramp's start). Cref is one cap_cmim of 4.4 pF; Nsw (two minimum-L devices in series,
w = 0.6 µm) empties it while ramp_en is low.

**Start-up.** An always-on long pMOS feeds a small nMOS sink (I0, 100-200 nA, not from Iref). A
unit copy of Iref pulls the node bgn up against a quarter of I0. While bgn is low, two small pMOS
devices pull vbp and vbpc down into vg4 and start the loop; once Iref passes the sink, bgn rises and
they are off with VSG ≈ −0.4 and −0.6 V.

**Comparator bias (changed).** In the first cut the comparator's tail, inverters and trim ladders
hung about a hundred unit gates on vbp, which moved the generator's dominant pole down: Iref 5 µs
after a 1 µs ramp was 2.1-2.7% off at slow. Now vbp and vbpc drive only the core's own copies
(seven units and the start-up devices). The core gives the comparator two current sinks instead:
one cascoded pMOS unit copy of Iref feeds an nMOS diode (w = 4 µm, l = 6 µm, the N4 geometry) whose
gate drives four equal nMOS copies (ibp, 4·Iref) and one more (ibc, 1·Iref). That diode node is
outside the generator's loop and settles in about 0.3 µs (five 24 µm² gates against one unit's gm
at 150 nA). In the comparator, ibp sinks from four composite pMOS diodes (vbp_l) and ibc from one more
composite diode of the inverters' own (vbi). Every current unit of the comparator is one
self-cascode composite: the unit (w = 2 µm, l = 4 µm) below and a wider, shorter device
(w = 8 µm, l = 0.5 µm) above, both gates on vbp_l. The upper device holds the lower one at
VSD ≈ 90 mV, so a copy needs about 0.17 V at ss, 0 C, where a main and a cascode would need
0.315 V and the tail has 0.216 V at 1.08 V. The local node vbp_l carries 52 composites (about
620 µm² of gate) against four composites' gm; comp_bias, counted from bgood's rise to 1 % of
the end value, is 1.9-3.5 µs over the corners and 0-100 C (`signoff sim signoff/notch.toml
startup --corner slow,typical,fast` on ea47170), within the logic's 5.12 µs settling time.
The inverters' pull-ups hang on vbi, apart from the tail's and the cells' gate line: trip's edge
kicks vbi by 17-20 mV through their Cgd, and that moves only the inverters. The tail and cells saw
it through a shared cascode bias in the previous design and made trip chatter at slow, 0 C.
The start-up row is designed for
≤ 0.5% with the real comparator as the load.

**Bias-good with supply level (changed).** bgood rose with Iref when vdda was only 0.15-0.6 V, so
a host that released rst_n early had the trim decided on a dead comparator (−6.8 mV kept at
typical, −13.5 mV at fast). bgood is now the NOR of three flags, all on vdda:

- Iref low: a unit copy of Iref against the quarter-I0 sink, as before;
- comparator headroom: a cascoded unit copy into a pMOS about 25 times denser than the pair, gate on
  vref, must carry 0.95 Iref to raise bgood and may fall to 0.85 Iref before it drops it;
- supply against I0: half of the always-on current I0, which grows steeply with vdda and does not
  come from Iref, against about 0.2 Iref. This one catches the generator's own headroom at hot and
  fast corners, where the replica alone let bgood rise at 0.53 V with Iref 5% low.

In the CI run of commit 9fc8d3e the level bench (slow supply ramp up and down) gives a rise at
0.883-1.034 V and 30-98 mV of hysteresis over the three corners at 0 and 100 C, and a rise at
1.018-1.048 V over 30 fixed-seed mismatch samples at slow, 0 C. The comparator's threshold at codes
0, 16 and 31 moves by 0.12-0.23 mV from where bgood rises to 1.2 and 1.32 V without mismatch; with
mismatch at slow, 27 of 30 samples give 0.17-0.35 mV (two above 0.3 mV) and three stop at the
supply level's node low, so the logic trims again after a 1 ms dwell (Logic, below). The port rule
(rst_n low until vdda ≥ 1.08 V) is the guard: bgood's level holds on a slow supply ramp only (the
datasheet's integration rules). Losing bgood clears ready, and the logic
re-trims.

## Comparator

A pMOS-input pair with an nMOS mirror load, a single-ended output o1 and two replica-biased
inverters (*Integrated CMOS temperature sensor*, section 3.2.2, Fig. 30) gives trip on vdda.
The pair is w = 30 µm, l = 0.5 µm, bulk to its own source.

**Trim step (changed).** The first cut steered binary cells into the two load nodes, so the step
was (I_cell/I_tail)·2nφt and followed absolute temperature: a part trimmed at 27 C to code 12 read
−0.26 mV there and −1.10 mV at 100 C. Now the tail is split into two halves of eight cascoded unit
copies on the sources ts1 and ts2, joined by a resistor Rs, and each binary cell is steered into
ts1 or ts2. At the trip point the two drain currents are equal, so Rs carries half the difference
of the injected currents, and the threshold moves by I_cell·Rs when one cell moves from ts2 to ts1.
The cells are 4·Iref and 2·Iref (four and two composite units) and Iref down to Iref/8 (two
MOS R-2R ladders of the same composite unit), so I_lsb = Iref/4 and every weight comes from one
geometry. Every cell ends on ts1 or ts2, so the pair carries 12·Iref a side at
balance whatever the code, and the load keeps inverter 1's current density.

Rs is a kit rhigh (14.3 kΩ) and an rppd (4.7 kΩ) in series. With rppd alone the step rose 12% over
0-100 C (Iref +10%, rppd +2%), while the untrimmed offsets fall 5-10% in magnitude over the same
range, so the two errors added. The series pair runs at about −1600 ppm/K, so the step falls about
9% over 0-100 C and tracks the offset. Step at typical: 0.81, 0.79 and 0.74 mV at 0, 27 and 100 C;
0.96 mV at slow (0 C) and 0.64 mV at fast (100 C), where rhigh's ±25% corner spread dominates.
A half cell moves from ts1 to ts2 while cal is high, so the search runs half a step low and the
residual in conversion is ±½ step.

At ss, 0 C, 1.08 V with inn = 474 mV the pair's VSG is 0.39 V, which leaves 0.216 V for the
tail. `make comp-unit` runs one composite copy with its drain there against four composite diodes
on the core's ibp sink, 1.08 V against 1.32 V: the sink keeps 99.54 % of its current, the copy's
ratio to its diode 99.79 %, so the copy 99.33 % (slow, and the same within 0.01 % at slow with
bcs passives).

**Timing.** T_BIT = 256 clocks rests on the decision time at 0.2 mV overdrive from saturation at
the slow corner; the delay at the ramp's slope is ≤ 200 ns (target 100 ns) and changes ≤ 10 ns
over 1.08-1.32 V. These become project rows of the comparator bench at every corner.

## Logic

The sequences are those of the plan: bias-good wait, 512 clocks of settling, five SAR bits of 256
clocks with cal high, 32 clocks of guard, ready; conv sampled while ready raises run, start follows
once the synchronised trip has read low twice, the pulse must rise within 4 clocks and fall before
the 2048-clock watchdog, then 32 clocks of reset.

**Error flag (changed).** error describes the last conversion. It is set when that conversion is
cut by bias loss (bgood lost while run is high), a missed rise or the watchdog, it is cleared only
when a conversion ends normally, and it is never cleared when conv is accepted. In the first cut,
losing bgood during a conversion dropped run and cut the pulse with error unchanged, so the host
read a short pulse as good; and with conv held high, error was cleared one conversion later
(330 ns after it was set).

**Dwell (new).** bgood rises near 1.03 V at the slow corner, and between that supply and 1.32 V
the comparator's threshold moves by 0.17 to 0.35 mV over the fixed-seed mismatch samples, two of
the 27 that give a value above the budget of 0.3 mV (row level_trim_mismatch, CI run of 9fc8d3e; four recorded attempts in the comparator
did not close it without breaking the pulse error at slow, see the design failures). The logic therefore counts a dwell of T_DWELL = 100,000 clocks (1 ms, the slowest
supply ramp on record) from the first ready after a trim from S_BGOOD. Conversions run as usual
during it. Bias loss and rst_n clear the count, so the trim and the dwell start again. The counter
holds the re-trim's progress in its own values (0 until the first ready, counting, due, done), so
the dwell costs 17 flip-flops and no phase register. With them the logic has 63 flip-flops, and the
stock clock tree drove 16 leaf buffers from its root, twice the Liberty's fanout limit of 8. The
flow now places a buffer at every branch point of the tree.

**Re-trim (new).** The first conv seen in S_READY after the dwell re-runs the SAR trim: cal high,
five bits of 256 clocks and the guard, with no settling because the bias is already up. ready is
low meanwhile, and trim_code takes the new code at the end. conv is a level, so a request still
high after the re-trim starts its conversion, while a one-clock request is used up by it. The
re-trim happens once per trim from S_BGOOD, and error keeps its meaning.

## Wire estimates

Every net between blocks (ramp, vref, ibp, ibc, ramp_en, trip, bgood, cal, trim0-4, start, run)
and the nets across a block (vbp, vbpc inside the core, out1 inside the comparator) carry a wire
capacitance from an estimated route length times the kit's per-µm capacitance of the routing
metal. Nets between blocks are in notch_wires, with each length beside its capacitor. Once the
core is drawn, its own nets take their capacitance from the extraction; the comparator keeps its
out1 estimate (3 fF) until its layout enters the sign-off.

## Layout of the comparator

layout/notch_comp.py draws notch_comp in the rows of layout/rows.py, the core's style: one MOS
finger a PCell, gates contacted below their row, a Metal2 channel a row, Metal3 spines on the left,
series fingers strapped in Metal1 at their foot. The input pair (six fingers of w=5u l=0.5u a side)
stands in two rows, A B A B A B over B A B A B A, so both sides share one centroid in x and y; each
finger has an NWell of its own tied to its source (the bulk on the source, as in the schematic),
with a dummy in the end wells. The nMOS load is interdigitated A B B A A B B A A B B A between
dummies. Every composite current unit (local diodes, tail halves in A B B A pairs, the l4 and l3
trim cells) stands in two array rows, and each R-2R ladder in a row of its own, all of the same
unit and with dummy units at their ends. Rs (rhigh and rppd) lies along the row at the top of the
passives' row, beside the vbi capacitor. Well and substrate taps stand at most a few units apart
(LU.a and LU.b).

This first layout is not in the sign-off yet. A configuration of its own (the locked offset row on
its extraction, DRC, LVS, a layout fault with a trim cell's drains on ts1) passed once against the
schematic less its out1 estimate, with the offset after the trim at -0.50 to 0.40 mV over the 30
samples (CI run of d678b6c); but in the whole IP its extraction put the comparator's delay at 228-246 ns against the
200 ns budget (design failures). The signal path's nodes (o1, d1, out1, trip, gp) must stay local
to their devices, off the channels and spines, before it enters.
