.subckt notch_pulse vddd vss start run trip pulse ramp_en

* D held at 1 through a tie cell, not a wire to vddd: the kit's way to tie an input, no gate
* oxide on the rail.
xtie d1 vddd vss sg13g2_tiehi

* trip enters the vddd domain through one inverter input: the least load on the comparator's
* output stage, and a vdda-level high (up to 1.32 V on a 1.08 V cell) only overdrives the nMOS
* and cuts the pMOS harder; a 1.08 V high on a 1.32 V cell leaves the pMOS at -0.24 V, still
* below its threshold.
xinvt trip_n trip vddd vss sg13g2_inv_1

* RESET_B = run AND NOT trip: the flip-flop is held in reset while run is low (idle, Cref
* empty) and is cleared by the first trip; later comparator chatter cannot set it again, since
* only a start edge sets it. Smallest and2: it drives one reset input.
xrst rst_b run trip_n vddd vss sg13g2_and2_1

* The pulse flip-flop: asynchronous active-low reset, rising-edge clock; Q_N unused.
xff ramp_en q_n start d1 rst_b vddd vss sg13g2_dfrbp_1

* ramp_en is Q itself (the port is the flip-flop's Q node): it drives one gate (the core's vdda
* inverter), so its edge is the flip-flop's own.
* pulse = Q through a buffer: the host's wire and counter load the buffer, not Q, so ramp_en's
* edges do not depend on what the host hangs on pulse; _2 for a routed wire to the host.
xbuf pulse ramp_en vddd vss sg13g2_buf_2
.ends notch_pulse
