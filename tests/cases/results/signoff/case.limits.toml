# limits for tests/test_results.py
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.98
temp    = 85

[[spec]]
name   = "gain"
figure = "b.gain"
min    = 2.0
at     = {vdd = [1.62, 1.98]}

[[spec]]
name   = "delay"
figure = "b.t90"
max    = 100
unit   = "ns"
at     = {vdd = [1.62, 1.98]}

[[spec]]
name    = "leak"
figure  = "p.leak"
max     = 1
at      = {temp = [85]}
stretch = true

[[spec]]
name   = "offset"
figure = "m.offset"
max    = 5
unit   = "mV"
at     = {vdd = [1.62, 1.98]}

[[spec]]
name    = "offset_mismatch"
figure  = "m.offset"
max     = 5
unit    = "mV"
samples = 2
