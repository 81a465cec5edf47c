Lasquen 2.45 GHz LC oscillator
==============================

1. Description
--------------

Lasquen is an LC oscillator macro in SKY130 for the transmitter of a
battery-assisted RFID tag. It runs from 1.62 to 1.98 V over -40 to 85 C and
has two ranges. The transmit range delivers a full-swing differential carrier
to the modulator driver, and the listen range keeps the tank running at low
current with the buffer held static.

A complementary folded transconductor closes positive feedback around a tank
of an external centre-tapped coil (2.42 nH, Q of 9.3 at 2.4 GHz), a fixed
cap_mim_m3_1 capacitor of 0.44 pF and a four-bit bank. Resistor legs R1 and R2
take the place of the folded current sources, which leaves headroom for the
cascodes at 1.62 V, and the trim segments DR in the R2 legs null the tank's
common-mode current. Each input pair is coupled to the tank through
cap_mim_m3_1 and biased through res_high_po from its own mirror.

The transconductor and the bank are drawn in Magic and signed off clean in
DRC and LVS. Unless a figure says otherwise, it is from the oscillator with
those two blocks extracted (capacitance only) and the bias, centre-tap and
buffer blocks at schematic level, and it names the run that made it.

2. Pins
-------

The pins of the macro are listed below.

==============  =========  ==========================================================
pin             direction  function
==============  =========  ==========================================================
vdd, vss        supply     1.62 to 1.98 V
iref            input      reference current into a diode-connected nfet, PTAT
en              input      high runs the oscillator, low powers it down
tx              input      high selects transmit, low selects listen
code0..code3    input      bank code, 0 gives the highest frequency
dr0..dr3        input      common-mode trim, offset binary, 8 is nominal
tankp, tankn    analog     coil ends
ctap            analog     coil centre tap, held at half the supply
outp, outn      output     full-swing carrier in transmit, low otherwise
==============  =========  ==========================================================

The iref pin must carry 50 uA x T / 300.15 K, with T the junction
temperature in kelvin (41.4 uA at -40 C, 50 uA at 27 C, 59.7 uA at 85 C).
Every current in the macro scales with it, which holds the pairs' gm nearly
constant over temperature. The pin sits one nfet gate-source voltage above
vss (0.81 V at tt).

3. Operation
------------

3.1 Enable and ranges
~~~~~~~~~~~~~~~~~~~~~

When en rises, a pulse of about 15 ns (settle) shorts the 40 kOhm gate bias
resistors, adds four diode units to each mirror and gate line and drives the
centre tap from a 260 Ohm divider. The bias lines, the coupling capacitors
and the centre-tap bypass are then settled when the oscillation grows, so
start-up does not depend on how long the macro was powered down.

outp and outn are not valid until the tank has started. Both sit high from
the enable edge until the settle pulse ends (about 11 ns at tt), then low,
and they follow the tank once its swing has grown, about 13 ns after that
at tt. A user should take the carrier after t90 of section 4 or after the
control's ready.

The listen slice of the transconductor runs whenever en is high. In
transmit the tx slice adds its tails, legs and cascodes, and the buffer is
enabled. The slices have their own fold nodes and nearly the same pair
current density, so the fold pole and the oscillation frequency barely move
between ranges.

3.2 Frequency
~~~~~~~~~~~~~

Each step of the bank code lowers the frequency by about 25 MHz at tt. The
operating code is the one whose transmit frequency lies nearest the band
centre, 2.44175 GHz. It is 7 at the typical corner, 3 at the slow corners and
12 at fast_hot.

3.3 Common-mode trim
~~~~~~~~~~~~~~~~~~~~

The cascode gates come from a 1/10 replica of the folding legs, which sets
each leg's current from the mirrors whatever the sheet resistance. On the
nominal circuit the tank common mode at DR code 8 lies within -97 and
+89 mV of half the supply over the four corners and both supplies
(runs.rst, section 8). DR trims the rest. Each step of DR adds or removes a
res_high_po segment in parallel with the listen R2 legs, which carry current
in both ranges, and moves the common mode by about 23 mV in transmit and
29 mV in listen at tt. The two ranges need their own codes, because their
common-mode currents come from different devices. The best code is found in
steady oscillation, because the nmos and pmos cascodes shift their average
currents differently once they swing into triode.

The range of 7.5 steps on either side of code 8 covers the corners and
2.5 to 3.5 sigma of mismatch, not four (runs.rst, section 8).

3.4 Power-down
~~~~~~~~~~~~~~

With en low every current path is open. The gate bias lines are parked in
their diodes' strong direction behind series switches, and two long pfet
diodes keep the centre tap near half the supply, so the tank and the
coupling capacitors need not move at the enable edge.

4. Electrical characteristics
-----------------------------

The figures below are from the CI run of commit c1e87f2 on a clean clone,
with the transconductor and the bank extracted and the other blocks at
schematic level; README.md gives every row at every corner. Typical is tt,
1.80 V, 27 C, from the sign-off run where it has that point and otherwise
from ``make typical`` on the same circuit; worst is the worst over the four
corners (tt, slow_cold, slow_hot, fast_hot), the supplies of 1.62 and
1.98 V where the row names them, and the mismatch samples. The limit is the
specification's, and st. marks a stretch row. Supply current is that of the
vdd pin and excludes iref.

========================================  =========  ==========================  ==============  ========
parameter                                 typical    worst, where                limit           status
========================================  =========  ==========================  ==============  ========
t90 from enable, transmit (ns)            16.5       21.8, slow_hot, 1.62        <= 100          met
t90 from enable, listen (ns)              23.1       33.2, fast_hot, 1.62        <= 100          met
t90, enable 5 us after supply ramp (ns)   16.5       21.7, slow_hot              <= 100          met
t90 after one clock off (ns)              16.6       21.6, slow_hot              <= 100          met
tank swing, transmit (mV pp)              1094       762, slow_cold, 1.62        >= 600          met
tank swing, listen (mV pp)                678        470, slow_cold, 1.62        >= 250          met
envelope ripple, transmit (%)             0.199      0.759, slow_cold, 1.62      <= 5            met
envelope ripple, listen (%)               0.21       0.44, fast_hot, 1.62        <= 5            met
buffer output swing (% vdd)               105        102, slow_cold, 1.62        >= 90           met
opened-loop gain, transmit                2.3        2.04, fast_hot, 1.62        >= 2.0          met
opened-loop gain, listen                  1.67       1.51, fast_hot, 1.62        >= 1.5          met
band margin at the code (MHz)             20.8 (1)   28.1, fast_hot, 1.98        >= 0            met
bank step at the band (MHz)               26.9       37.2, slow_cold, 1.98       <= 40           met
supply pushing (MHz/V)                    43.5       64.6, fast_hot              <= 80           met
tank common mode, trimmed (mV)            4.38       35.2, fast_hot, 1.98        <= 60           met
same, mismatch samples (mV)               4.38       27.7, tt s3                 <= 60           met
supply current, transmit (mA)             7.85       7.85, tt                    <= 8.0          met
supply current, listen (mA)               4.43       4.43, tt                    <= 4.5          met
phase noise at 1 MHz, Leeson (dBc/Hz)     -116       -114, slow_cold             <= -110 st.     met
power-down current (uA)                   (2)        2.48, fast_hot temp=85      <= 1 st.        missed
========================================  =========  ==========================  ==============  ========

(1) The band row is judged at 1.62 and 1.98 V, where its worst margin is
28.1 MHz; at tt and 1.80 V the operating code leaves 20.8 MHz.
(2) The row is judged at 85 C alone, and no run at 27 C was made.

Every row is met at every point except the power-down stretch row, missed
at fast_hot and 85 C, which stands in signoff/pending.

5. Circuit
----------

The blocks are listed below. Each is one SPICE subcircuit in spice/, with
the reason for each size beside the device.

==============  ============================================================
block           contents
==============  ============================================================
lasquen_gm      listen and tx slices, each an nmos and a pmos pair folding
                into cascodes through R1 and R2 legs; DR segments; coupling
                capacitors; gate bias resistors with their settle bypass;
                a MOS capacitor on each tank node against supply pushing
lasquen_bias    nmos and pmos mirrors from iref, a diode replica for each
                pair's gate line, the 1/10 leg replica for the cascode gates,
                enable and range gating, and the settle pulse
lasquen_ctap    7.2 kOhm divider, 1.2 kOhm settle divider, 7.6 pF bypass and
                the power-down keeper
lasquen_bank    fixed 0.44 pF capacitor and four binary units switched by
                nfet_01v8
lasquen_buf     current-biased nfet pair, then AC-coupled self-biased
                inverters, driving 50 fF per side in transmit
lasquen         top level, wiring only
==============  ============================================================

The transconductor and the bank are drawn by layout/lasquen_gm.py and
layout/lasquen_bank.py, which place the kit's devices through Magic and wire
them. The pairs and cascodes are split into halves placed A-B-B-A with
shorted dummies at the row ends, the R1 and R2 legs are interleaved in one
array with a dummy at each end, and the coupling caps are mirrored about the
differential axis. The bank's units are one MIM unit arrayed with a dummy
column. The drawings are shown below (``make layout-plot``).

==============  ==================  =============================================
block           size                check
==============  ==================  =============================================
lasquen_gm      213.3 x 222.9 um    ``signoff run signoff/lasquen_gm.toml``
lasquen_bank    60.5 x 222.0 um     ``signoff run signoff/lasquen_bank.toml``
==============  ==================  =============================================

.. image:: plots/lasquen_gm.png
   :width: 45%

.. image:: plots/lasquen_bank.png
   :width: 15%

6. Verification
---------------

Every bench starts from the settled power-down state, drives the digital
pins through 500 Ohm with 100 ps edges, and feeds iref from a current
proportional to absolute temperature (50 uA at 27 C) with 1 MOhm in
parallel with 0.2 pF. In every bench that enables the oscillator,
two sources in series with the coil (0.5 mV at each end) step the tank's
differential voltage by 1 mV at the onset of growth, the moment the tank's
own residue from the enable edge first exceeds 0.3 mV, so the loop starts
from a 1 mV imbalance when its gain is established. That moment falls
11 to 19 ns after the enable edge, inside the settle pulse, and each
start-up bench prints it as kick_ns (doc/notes/startup-kick.rst). Each bench
finds the operating code itself by an .ac search on the opened loop, which
runs in a circuit of its own and is removed before any transient.
The benches are listed below.

================  =============================================================
bench             what it measures
================  =============================================================
startup_tx        t90, swing, envelope ripple, frequency, supply current and
                  buffer output swing from the enable edge, transmit
startup_listen    the same in listen
startup_supply    t90 with en rising 5 us after a 1 us supply ramp
startup_reenable  t90 after en is low for one 32 MHz clock period
startup_ctrl      t90 in transmit with every logic pin driven by lasquen_ctrl
                  through d_cosim, and ready's margin over the start-up
loopgain_tx       opened-loop gain, tank resistance and Gm at the zero-phase
                  frequency, transmit
loopgain_listen   the same in listen
band              frequency at the codes bracketing the band, margin and step
pushing           frequency change over 1.62 to 1.98 V
trim              tank common mode at the best DR code in each range, judged
                  in oscillation
noise             phase noise at 1 MHz, a Leeson estimate from the tank Q and
                  a noise factor from .noise on the opened loop
powerdown         supply current with en low
================  =============================================================

ngspice has no periodic noise analysis, so the phase-noise figure is an
estimate and not a simulation of the running oscillator.

The start-up transient at the typical corner is shown below
(``make sim``, transconductor and bank extracted).

.. image:: plots/startup_tx_tt.png

7. Open items
-------------

signoff/pending lists every row that is not met and every part that is not
built yet. The DR range covers the corners but not four sigma of mismatch
(runs.rst, section 8). The tank's MOS capacitors against supply pushing are
simulated without channel resistance, which the kit's model does not give
them; a channel Q near 40 would cost about 2% of the tank's Q, more than the
0.5% by which the listen loop gain at fast_hot and 1.62 V clears its limit
(runs.rst, section 12). The power-down stretch row is missed at fast_hot,
85 C. The Verilog-A model, the control logic and their planted faults are
not built yet.

The coil model has no temperature coefficient, and every hot figure assumes
a coil at 27 C. With a winding coefficient of 3.3e-3 per K, the listen loop
gain at fast_hot and 1.62 V falls from 1.59 to 1.40 on the schematic
transconductor, and the oscillator still starts in 26.7 ns (runs.rst,
section 9).
