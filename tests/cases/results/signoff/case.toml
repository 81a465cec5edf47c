# a configuration for tests/test_results.py: one own row, limits included
include = "signoff/case.limits.toml"

[[spec]]
name   = "own_gain"
figure = "b.gain"
min    = 1
