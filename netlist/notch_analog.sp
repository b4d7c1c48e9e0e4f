* notch_analog: the three leaf blocks of Notch-Thermo wired together.
* Included by the benches; never listed as a cell (signoff supplies the leaves notch_core,
* notch_comp and notch_pulse from their own netlists).
*   vdda, vddd : analog and digital supplies, each 1.08 to 1.32 V; vss = 0
*   start, run, cal, trim0..4 : from the logic (vddd level); each enters its block through a vdda inverter
*   pulse : to the host counter and the logic (vddd level); trip, bgood : to the logic (vdda level)
.subckt notch_analog vdda vddd vss start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood
* timing core: generator, charging mirror with steering pair, Cref, Nsw, bias-good
xcore vdda vss ramp_en ramp vref vbp vbpc bgood notch_core
* comparator: + input is the ramp, - input is Vref; trip rises when the ramp passes Vref
xcomp vdda vss ramp vref cal trim0 trim1 trim2 trim3 trim4 vbp vbpc trip notch_comp
* pulse generator on vddd: Q rises at start, falls when trip rises or run falls
xpulse vddd vss start run trip pulse ramp_en notch_pulse
.ends notch_analog
