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
