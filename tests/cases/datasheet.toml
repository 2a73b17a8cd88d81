[[corner]]
name = "tt"

[[corner]]
name = "slow_cold"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 38.5
max = 41.5
unit = "dB"
about = "midband differential gain"

[[spec]]
name = "cmrr"
figure = "cmrr.cmrr_db"
min = 50
unit = "dB"
samples = 2
about = "CMRR at 1 kHz, worst of the mismatch run"

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
max = 5
unit = "uVrms"
about = "input-referred noise"

[[spec]]
name = "noise_stretch"
figure = "noise.noise_uvrms"
max = 3.5
unit = "uVrms"
stretch = true
about = "input-referred noise"
