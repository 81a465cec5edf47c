# a configuration for tests/test_results.py: own rows, limits included
include = "signoff/case.limits.toml"

[[spec]]
name   = "own_gain"
figure = "b.gain"
min    = 1

[[spec]]
name    = "current"
figure  = "b.idd"
max     = 8
unit    = "mA"
corners = ["tt"]
