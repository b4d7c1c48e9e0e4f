* Fixture shared by the conversion benches (convert, sens, linearity, supply): notch_analog with
* its supplies, the logic's signals as the logic would drive them, its loads, and a calibration cap.
* Not a deck by itself: the decks .include it and give the sequence in .control.
*
* Sequence: vdda rises from 0 to {vdd} in 1 us while vddd is up; run rises at t_run and start
* pulses one logic clock (10 ns) 100 ns later, as the logic's sequencer does (run before start).
* The deck sets t_run and t_start; each conversion also
* follows a real start-up (an operating point taken with vdda up can fail at slow, 0 C).
* trim code, bench-driven (mid code 16 = trim4 high), as the logic holds it in reset
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 1

vsa vdda 0 pwl(0 0 1u {vdd})
vsd vddd 0 {vddd}

* Logic outputs: ideal levels with 1 ns edges into kit buffers on vddd, which drive the IP as
* the synthesised logic's output cells would (real edge and source impedance).
vrun runi 0 pwl(0 0 {t_run} 0 {t_run+1n} {vddd})
vstart starti 0 pwl(0 0 {t_start} 0 {t_start+1n} {vddd} {t_start+10n} {vddd} {t_start+11n} 0)
vcal cali 0 0
vt0 t0i 0 {b0*vddd}
vt1 t1i 0 {b1*vddd}
vt2 t2i 0 {b2*vddd}
vt3 t3i 0 {b3*vddd}
vt4 t4i 0 {b4*vddd}
xbrun run runi vddd 0 sg13g2_buf_1
xbstart start starti vddd 0 sg13g2_buf_1
xbcal cal cali vddd 0 sg13g2_buf_1
xbt0 trim0 t0i vddd 0 sg13g2_buf_1
xbt1 trim1 t1i vddd 0 sg13g2_buf_1
xbt2 trim2 t2i vddd 0 sg13g2_buf_1
xbt3 trim3 t3i vddd 0 sg13g2_buf_1
xbt4 trim4 t4i vddd 0 sg13g2_buf_1

xdut vdda vddd 0 start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood notch_analog

* Loads: the logic's first synchroniser flop inputs and the host's input, one kit gate each,
* plus about 20 fF of wire on each line that leaves the IP.
xlpulse pulse_l pulse vddd 0 sg13g2_inv_1
xltrip trip_l trip vddd 0 sg13g2_inv_1
xlbgood bgood_l bgood vddd 0 sg13g2_inv_1
cwp pulse 0 20f
cwt trip 0 20f
cwb bgood 0 20f

* Calibration: a bench-side cap_cmim of Cref's size charged by a known 100 nA, so that the
* charging current can be read from the ramp's slope at this corner's capacitance.
* Cref's drawn size in notch_core (one cap_cmim, 54.2 um square): keep the two equal.
.param cref_w = 54.2u cref_l = 54.2u cref_n = 1
xccal ccal 0 cap_cmim w={cref_w} l={cref_l}
ical 0 ccal pwl(0 0 {t_start} 0 {t_start+1n} 100n {t_start+1u} 100n {t_start+1u+1n} 0)
rcal ccal 0 1e12
