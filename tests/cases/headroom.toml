# Each device of the headroom deck's list and its role (the review's finding R6-5):
#   saturated  a current source, the cascode of a copy, or a gain device at the comparator's threshold:
#              VDS - VDsat at least 50 mV at every corner above and at 0, 50 and 100 C
#   diode      VDS = VGS by construction: not judged by VDsat
#   held       a copy held at its diode's VDS, or a diode's own cascode: the drain current of
#              `current` (the device itself unless listed) against the diode `ref`'s, from the same
#              run, within 0.5 % in the signal path, 2 % for bias copies (`path`); units of one size,
#              so the ratio is 1
#   level      the supply level's input branch: judged by the level rows (rise, fall, hysteresis, trim)
device = [
# core, pMOS: the generator's cascoded diode and its copies; the diode's own cascode XP3c is judged by the
# charging copy's and Vref's copy's currents against the diode's (their main devices sit at the VSD that
# XP3c leaves the diode); the supply level's input branch by the level rows
  { name = "xcore.xp3", role = "diode" },
  { name = "xcore.xp3c", role = "held", ref = "xcore.xp3", path = "signal", current = ["xcore.xpch", "xcore.xpr"] },
  { name = "xcore.xp1a", role = "saturated" },
  { name = "xcore.xp1ac", role = "saturated" },
  { name = "xcore.xp1b", role = "saturated" },
  { name = "xcore.xp1bc", role = "saturated" },
  { name = "xcore.xp4", role = "saturated" },
  { name = "xcore.xp4c", role = "saturated" },
  { name = "xcore.xpb", role = "diode" },
  { name = "xcore.xpr", role = "saturated" },
  { name = "xcore.xprc", role = "saturated" },
  { name = "xcore.xpl", role = "level" },
  { name = "xcore.xplu", role = "level" },
  { name = "xcore.xplr", role = "level" },
  { name = "xcore.xpn", role = "saturated" },
  { name = "xcore.xpnc", role = "saturated" },
  { name = "xcore.xpch", role = "saturated" },
  { name = "xcore.xpchc", role = "saturated" },
# core, nMOS: the weak-inversion diodes are not judged; XNb and the bias sinks XNi1-5 are held at their
# diode's VDS by cascodes from a diode of their own, and judged by their current against it
  { name = "xcore.xn2", role = "diode" },
  { name = "xcore.xn4", role = "diode" },
  { name = "xcore.xn3", role = "saturated" },
  { name = "xcore.xn4c", role = "diode" },
  { name = "xcore.xn3c", role = "saturated" },
  { name = "xcore.xnb", role = "held", ref = "xcore.xn4", path = "bias" },
  { name = "xcore.xnbc", role = "saturated" },
  { name = "xcore.xnr2", role = "diode" },
  { name = "xcore.xnr1", role = "diode" },
  { name = "xcore.xnd0", role = "diode" },
  { name = "xcore.xnl", role = "level" },
  { name = "xcore.xnbdc", role = "diode" },
  { name = "xcore.xnbd", role = "diode" },
  { name = "xcore.xni1", role = "held", ref = "xcore.xnbd", path = "bias" },
  { name = "xcore.xni1c", role = "saturated" },
  { name = "xcore.xni2", role = "held", ref = "xcore.xnbd", path = "bias" },
  { name = "xcore.xni2c", role = "saturated" },
  { name = "xcore.xni3", role = "held", ref = "xcore.xnbd", path = "bias" },
  { name = "xcore.xni3c", role = "saturated" },
  { name = "xcore.xni4", role = "held", ref = "xcore.xnbd", path = "bias" },
  { name = "xcore.xni4c", role = "saturated" },
  { name = "xcore.xni5", role = "held", ref = "xcore.xnbd", path = "bias" },
  { name = "xcore.xni5c", role = "saturated" },
# comparator: the local composite diodes are not judged. The tail's and trim cells' units are self-
# cascode composites at the VSD that vdda - Vref - the pair's VSG leaves them (R6-2): each composite,
# its lower and its upper device, is judged by its current against a diode's (signal path; the
# table also gives the upper device's VDS - VDsat). The pair and the inverters' pull-downs at the
# threshold are saturated; the inverters' pull-ups are judged against their own diode (bias), their
# upper devices saturated.
  { name = "xcomp.xlb0", role = "diode" },
  { name = "xcomp.xlc0", role = "diode" },
  { name = "xcomp.xlb1", role = "diode" },
  { name = "xcomp.xlc1", role = "diode" },
  { name = "xcomp.xlb2", role = "diode" },
  { name = "xcomp.xlc2", role = "diode" },
  { name = "xcomp.xlb3", role = "diode" },
  { name = "xcomp.xlc3", role = "diode" },
  { name = "xcomp.xib", role = "diode" },
  { name = "xcomp.xic", role = "diode" },
  { name = "xcomp.xtu0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu2", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc2", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu3", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc3", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu4", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc4", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu5", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc5", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu6", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc6", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu7", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc7", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu8", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc8", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu9", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc9", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu10", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc10", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu11", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc11", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu12", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc12", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu13", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc13", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu14", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc14", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtu15", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xtc15", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xm1", role = "saturated" },
  { name = "xcomp.xm2", role = "saturated" },
  { name = "xcomp.xi1u0", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi1c0", role = "saturated" },
  { name = "xcomp.xi1u1", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi1c1", role = "saturated" },
  { name = "xcomp.xi2u0", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi2c0", role = "saturated" },
  { name = "xcomp.xi2u1", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi2c1", role = "saturated" },
  { name = "xcomp.xi2u2", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi2c2", role = "saturated" },
  { name = "xcomp.xi2u3", role = "held", ref = "xcomp.xib", path = "bias" },
  { name = "xcomp.xi2c3", role = "saturated" },
  { name = "xcomp.xc4u0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4c0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4u1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4c1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4u2", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4c2", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4u3", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc4c3", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc3u0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc3c0", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc3u1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xc3c1", role = "held", ref = "xcomp.xlb0", path = "signal" },
  { name = "xcomp.xi1n", role = "saturated" },
  { name = "xcomp.xi2n", role = "saturated" },
# comparator: the nMOS load, its copy held at the diode's VDS at balance by the replica inverter
  { name = "xcomp.xml1", role = "diode" },
  { name = "xcomp.xml2", role = "held", ref = "xcomp.xml1", path = "signal" },
]

# Corners of the headroom run: the specification's three, and the two skewed processes at the
# supply end where each has least headroom. Each runs at 0, 50 and 100 C.

[[corner]]
name = "hr_typical"
process = "tt"
vdd = 1.2
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "hr_slow"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "hr_fast"
process = "ff"
vdd = 1.32
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[corner]]
name = "hr_sf_low"
process = "sf"
vdd = 1.08
temp = 0
params = {vddd = 1.08}

[[corner]]
name = "hr_fs_high"
process = "fs"
vdd = 1.32
temp = 100
params = {vddd = 1.32}

[[bench]]
name = "headroom"
deck = "bench/headroom.sp"
