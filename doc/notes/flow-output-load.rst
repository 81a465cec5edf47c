Flow output loads from a bench resistor
=======================================

The SDC loaded every output of lasquen_ctrl with 5 fF, on the grounds that
the benches drive each macro pin through 500 Ohm and the cell sees only its
wire and the near end of that resistor. No tag has that resistor. The
macro's pins are plain gate inputs, and en drives about 35 fF of gate.

flow/pin_loads.py walks the schematics in spice/ from the top cell, finds
every MOSFET gate on each pin's net, and adds W * L times the oxide
capacitance and W times the two overlaps, from the kit's tt model files
(8.32 fF/um2 and 0.49 fF/um for nfet_01v8, 8.16 fF/um2 and 0.105 fF/um for
pfet_01v8). Each pin also gets 200 um of metal2 at 0.1 fF/um (20 fF), and
ready gets four sky130_fd_sc_hd__nand2_1 inputs and the same wire. A pin
that reaches a drain, a resistor or nothing is refused.

The SDC now loads en with 55.6 fF, tx 29.2 fF, each code bit 24.9 fF,
dr0 to dr3 25.3, 30.6, 41.3 and 62.5 fF, and ready 29.3 fF. flow/run.py
stops if the SDC and the calculation differ by more than 0.5 fF. At the
cold ss view the setup slack went from 15.66 ns with 5 fF to 15.19 ns and
hold from 0.379 ns to 0.345 ns (``signoff sim signoff/lasquen.toml flow``
on commit 908d8e3, routed block).
