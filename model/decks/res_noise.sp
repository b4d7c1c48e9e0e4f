model block run: thermal noise of the kit's rppd and rhigh against 4kTR
* Each resistor alone, fed by a noiseless 1 uA source: its output noise at 1 kHz is its own.
ia 0 a dc 1u ac 1
xra a 0 0 rppd w=0.5u l=700u
ib 0 b dc 1u ac 1
xrb b 0 0 rppd w=1u l=17.8u
ic 0 c dc 1u ac 1
xrc c 0 0 rhigh w=1u l=10u
.control
option temp=@temp@
op
let kt4r = 4*1.380649e-23*(@temp@ + 273.15)*v(a)/1u
set ka = "$&kt4r"
let kt4r = 4*1.380649e-23*(@temp@ + 273.15)*v(b)/1u
set kb = "$&kt4r"
let kt4r = 4*1.380649e-23*(@temp@ + 273.15)*v(c)/1u
set kc = "$&kt4r"
noise v(a) ia dec 1 1k 10k
setplot previous
let n0 = onoise_spectrum[0]
let ratio = n0*n0/$ka
echo "rppd_core_ratio = $&ratio"
noise v(b) ib dec 1 1k 10k
setplot previous
let n0 = onoise_spectrum[0]
let ratio = n0*n0/$kb
echo "rppd_comp_ratio = $&ratio"
noise v(c) ic dec 1 1k 10k
setplot previous
let n0 = onoise_spectrum[0]
let ratio = n0*n0/$kc
echo "rhigh_comp_ratio = $&ratio"
.endc
.end
