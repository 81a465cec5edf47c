Flow slow corner missed the cold end
====================================

The flow timed the routed lasquen_ctrl at the kit's ss view at 100 C and
1.60 V as its slow corner. In the kit's Liberty the ss view at -40 C and
1.60 V is slower for many cells (inv_1 by about 20%), so the hot view did
not bound the range. At the cold view setup slack was 15.66 ns and hold
0.379 ns on the routed block.

flow/run.py now also times the routed block at ss_n40C_1v60 and reports
the worse of the two ss views as the slow figures. The flow still repairs
at the hot ss view and at ff. With the output loads of
doc/notes/flow-output-load.rst the cold view binds both checks: setup
15.19 ns against 15.36 ns hot, hold 0.345 ns against 0.473 ns hot
(``signoff sim signoff/lasquen.toml flow --corner tt`` on commit 908d8e3,
routed block with the flow's OpenRCX parasitics).
