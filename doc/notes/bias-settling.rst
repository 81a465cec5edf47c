Bias line settling after enable
===============================

In the first full start-up transient at tt (transmit, 1.8 V) the tank only
began to grow 60 ns after the enable edge and t90 was 100 ns. The pmos mirror
line carried about 3 pF of tail gates (l=0.5) and was charged by one 50 uA
diode, so it took 50 ns. The nmos cascode gate waited for it, the pmos
cascodes came up first and pushed the tank common mode to 1.6 V, and the gate
bias lines then crept back through 40 k and the coupling caps.

Three changes were made. The pmos mirror unit is now w=10 l=0.25, which
quarters the line capacitance. While the settle pulse is high, each mirror
line and each pair gate line gets four more diode units and four times the
current, so it lands at its own level about five times sooner, and the
centre tap is driven from 260 ohm. The iref pin is now the nmos mirror line
itself, which removes the charge sharing of a switched line.

The same run then gave t90 of 28 ns in transmit and 44 ns in listen at tt.
These figures are from the schematic, from ``signoff sim
signoff/lasquen.toml startup_tx --corner tt`` and startup_listen on the
designs of that time, up to commit 56a4684; the current figures are in
README.md.
