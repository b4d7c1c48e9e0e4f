model transistor run: one conversion of the whole IP at one temperature, for the model's agreement
* The same stimulus and times as the linearity row's bench (one of its eleven conversions): supply
* ramp, run and start from kit buffers, trim at code 16; the pulse's width is the transistors'
* conversion time.
.include @root@/netlist/notch_analog.sp
.param t_run = 7u t_start = 7.1u
.include @root@/bench/convert_fixture.sp
.control
option temp=@temp@
save v(start) v(pulse) v(xdut.ramp) v(xdut.vref)
tran @t_step@ @t_end@
meas tran t_pr when v(pulse)=0.6 rise=1
meas tran t_pf when v(pulse)=0.6 fall=1
meas tran vref_st find v(xdut.vref) at=t_pr
let pulse_s = t_pf - t_pr
echo "pulse_s = $&pulse_s"
echo "vref_start_v = $&vref_st"
.endc
.end
