# Design failures

Each failure met while designing Notch-Thermo: what was seen, its cause and the fix. Runs are
`signoff sim signoff/notch.toml BENCH --corner CORNER` unless a note says otherwise.

