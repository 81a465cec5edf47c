# limits for tests/test_results.py
[[spec]]
name   = "gain"
figure = "b.gain"
min    = 2.0

[[spec]]
name   = "delay"
figure = "b.t90"
max    = 100
unit   = "ns"

[[spec]]
name   = "leak"
figure = "b.leak"
max    = 1
stretch = true
