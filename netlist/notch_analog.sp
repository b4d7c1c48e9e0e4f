.subckt notch_analog vdda vddd vss start run cal trim0 trim1 trim2 trim3 trim4 pulse trip bgood
xcore vdda vss ramp_en ramp vref ibp ibc bgood notch_core
* + input the ramp, - input Vref: trip rises when the ramp passes Vref
xcomp vdda vss ramp vref cal trim0 trim1 trim2 trim3 trim4 ibp ibc trip notch_comp
xpulse vddd vss start run trip pulse ramp_en notch_pulse
xwires vss ramp vref ibp ibc ramp_en trip bgood cal trim0 trim1 trim2 trim3 trim4 start run notch_wires
.ends notch_analog
.include notch_wires.sp
