
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_cold_low"
process = "ff"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 100
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = 0
params = {vddd = 1.2}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.2
temp = 100
params = {vddd = 1.2}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.2
temp = 0
params = {vddd = 1.2}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 100
params = {vddd = 1.2}

# where a conversion once stopped on "timestep too small" at node cal
[[corner]]
name = "fs_cold_high"
process = "fs"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.32}

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.32}

[[corner]]
name = "vdda_low"
process = "tt"
vdd = 1.08
temp = 27
params = {vddd = 1.32}

[[corner]]
name = "vdda_high"
process = "tt"
vdd = 1.32
temp = 27
params = {vddd = 1.08}
