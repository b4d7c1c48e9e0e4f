[[bench]]
name = "rec_ramp"
deck = "bench/rec_ramp.sp"

[[bench]]
name = "rec_late"
deck = "bench/rec_late.sp"

[[bench]]
name = "rec_dip"
deck = "bench/rec_dip.sp"
