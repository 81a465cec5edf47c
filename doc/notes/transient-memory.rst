Transient bench memory and time
===============================

1. Circuits of a transient bench
--------------------------------

A transient bench holds one circuit at a time. macro.inc copies the
run's model, corner and parameter lines out of run.sp (benches/header.sed)
and the whole circuit without its control blocks (benches/circuit.sed). It
then removes the deck's own circuit, loads the opened loop from
benches/opsearch.inc, runs the operating-code search there, removes it and
loads the deck's circuit again from the copy. Every transient saves only
the vectors that it measures, and opcode.inc destroys each .ac plot of the
search once its zero-phase frequency has been read.

Each loaded circuit carries its own copy of the kit's models. The deck's
circuit alone takes 263 MB resident, and with the opened loop loaded beside
it the run peaked at 563 MB. ngspice reuses the memory of a removed
circuit, so loading one after the other peaks at 317 MB. The two extra
loads cost about a second each.

Before this, the start-up benches kept every node and carried the
opened-loop copy of the macro through the whole transient. startup_tx at
tt and 1.8 V then took 6 min 32 s and peaked at 1.87 GB resident, and eight
such runs at once do not fit the CI machine.

2. Figures
----------

Peak resident memory and wall time of each transient bench at one point are
listed below, with the 4 ps default step unless the table says otherwise.

================  =========  ======  ===========  ==========
bench             corner     vdd     peak (MB)    wall time
================  =========  ======  ===========  ==========
startup_tx        tt         1.80    316          1 min 54 s
startup_listen    tt         1.80    317          1 min 37 s
startup_supply    tt         1.80    317          1 min 46 s
startup_reenable  tt         1.80    317          3 min 4 s
trim              fast_hot   1.62    317          4 min 52 s
trim              tt         1.80    317          3 min 21 s
band              tt         1.80    317          2 min 47 s
pushing           tt         1.80    317          1 min 46 s
noise             tt         1.80    403          1 min 2 s
startup_tx        slow_hot   1.62    316          3 min 22 s
(fine = 1)
startup_listen    slow_hot   1.62    317          3 min 6 s
(fine = 1)
================  =========  ======  ===========  ==========

The figures were taken with ``/usr/bin/time -v signoff sim
signoff/lasquen.toml BENCH --corner CORNER --at vdd=VDD -j 1`` (without
``--at`` for startup_supply, startup_reenable, pushing and noise, whose rows
have no at list, and with ``--samples 0`` for trim). The noise bench also
runs a 2001-point .ac and a .noise on the opened loop, and peaks higher
than the others. Two such runs shared the machine with other engineers'
runs, so the wall times are a guide only.
The transconductor, bias, centre tap and buffer were simulated from their
schematics and the bank from its extracted layout.

The 563 MB and 263 MB figures of section 1 are from a copy of the
startup_tx run deck at tt and 1.8 V that printed VmHWM and VmRSS from
/proc before and after the search.

3. The drawn transconductor
---------------------------

Magic extracts every finger as a transistor of its own, so the extracted
transconductor carries 572 MOSFETs where the schematic has 38, and the
opened loop of the code search carries two copies. In the first sign-off run
on the extracted blocks (commit 2026491 with a 4 ps step, eight runs at once
beside eight trim runs of ``make mismatch``) every start-up run held about
1.08 GB resident, and startup_tx at tt and 1.8 V alone on a loaded machine
took 8 min 57 s with a peak of 1.17 GB. That is over the 500 MB aim, and it
is stated in README.md. Eight such runs take about 9 GB of the machine's
23 GB.

To bring CI time down the start-up and trim benches now take an 8 ps step
(section 4 of notes/startup-kick.rst) and the trim transient ends at 100 ns
instead of 160 ns, its window at 70 to 100 ns. Listen t90 is at most 32 ns
and transmit t90 at most 36 ns at every corner and supply on the extracted
blocks, and the window's drift check still fails a run that has not settled.

4. Fingers merged
-----------------

``make extracted`` now writes the netlists that the oscillator's benches
simulate. It extracts each drawn block with ``signoff extract`` and writes
the fingers of each device (same model, gate, bulk, length, finger width and
pair of diffusion nets) as one finger with m and mult set to their count and
the mean of their drain and source areas (lasquen/fingers.py). The wiring
capacitors and resistors are kept as extracted. The transconductor goes
from 537 transistors to 43 and the bank from 136 to 20. signoff/lasquen.toml
names the merged files in its ``extracted`` keys, so every sign-off run
matches them against the schematics again.

ngspice's m repeats the device inside the kit's subcircuit exactly, so the
figures are those of the single fingers. mult gives the kit's mismatch
terms, which scale with 1/sqrt(l w mult), the area of the whole device. The
first form of the merge wrote one device with w and nf summed, as the
schematic does. The kit's models have a fixed body network (rbodymod 1,
50 ohm per instance) that does not scale with nf, so that form put 24 times
the body resistance of 24 single fingers behind each drain junction. It
lowered the listen loop gain at fast_hot and 1.62 V from 1.510 to 1.484 and
was not kept. startup_tx and loopgain_tx at tt and 1.80 V, and both
loopgain benches at fast_hot and 1.62 V, on the extracted circuit of commit
8d49326 (before the tank's MOS capacitors), each alone on the machine with
``/usr/bin/time -v signoff sim signoff/lasquen.toml BENCH --corner CORNER
--at vdd=VDD -j 1``:

==============================  ===============  ===============  ===============
figure                          single fingers   nf summed        m = count
==============================  ===============  ===============  ===============
t90 at tt                       16.95 ns         16.93 ns         16.56 ns (1)
swing at tt                     1083.5 mV        1063.9 mV        1083.5 mV
frequency at tt                 2467.3 MHz       2465.5 MHz       2467.3 MHz
supply current at tt            7.845 mA         7.840 mA         7.844 mA
loop gain transmit at tt        2.283            2.258
loop gain transmit, fast_hot    2.0472           2.0149           2.0473
loop gain listen, fast_hot      1.5097           1.4841           1.5097
start-up run, wall time         4 min 42 s       54 s             48 s
start-up run, peak              1171 MB          231 MB           231 MB
==============================  ===============  ===============  ===============

(1) with the kick at the onset of growth (commit f2d89ef); the other t90
figures kick at settle release.
