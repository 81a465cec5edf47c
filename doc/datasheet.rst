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
cap_mim_m3_1 capacitor of 0.13 pF and a four-bit bank. Resistor legs R1 and R2
take the place of the folded current sources, which leaves headroom for the
cascodes at 1.62 V, and the trim segments DR in the R2 legs null the tank's
common-mode current. Each input pair is coupled to the tank through
cap_mim_m3_1 and biased through res_high_po from its own mirror. The control
block lasquen_ctrl, in SystemVerilog, runs on the tag clock and sequences the
macro's pins.

The features are listed below.

- Start-up to 90% of the final amplitude within 100 ns of the enable edge in
  both ranges, at every corner, including bias, coupling and centre-tap
  settling.
- A bank code puts the transmit frequency inside 2.400 to 2.4835 GHz at
  every corner, with steps of at most 40 MHz.
- 7.94 mA in transmit and 4.48 mA in listen at the typical corner (section 5).
- A behavioural Verilog-A model for OpenVAF whose parameters come from block
  runs, within 1% of the transistors on frequency.
- The transconductor and the bank are drawn in Magic and clean in DRC and LVS.

Every figure in this datasheet names the run that made it and says whether
it is from the model, a schematic or an extracted layout. In the transistor
runs the transconductor and the bank are their extracted layouts
(capacitance only) and the bias, centre-tap and buffer blocks are
schematics.

2. Pins
-------

The pins of the macro are listed below. Every logic input is a CMOS gate
input that draws no static current, and it is driven from the supply rails
through 500 Ohm with 100 ps edges in every bench.

==============  =========  ==================================================  ===========================
pin             direction  function                                            level or load
==============  =========  ==================================================  ===========================
vdd, vss        supply     1.62 to 1.98 V                                      see section 3
iref            input      reference current into a diode-connected nfet       50 uA at 27 C, PTAT;
                                                                               held at vss while en is low
en              input      high runs the oscillator, low powers it down        rail to rail
tx              input      high selects transmit, low selects listen           rail to rail
code0..code3    input      bank code, 0 gives the highest frequency            rail to rail
dr0..dr3        input      common-mode trim of the present range, 8 nominal    rail to rail
tankp, tankn    analog     coil ends                                           external coil
ctap            analog     coil centre tap, held at half the supply            coil centre tap only
outp, outn      output     full-swing carrier in transmit, low otherwise       50 fF each
==============  =========  ==================================================  ===========================

The iref pin must carry 50 uA x T / 300.15 K, with T the junction
temperature in kelvin (41.4 uA at -40 C, 50 uA at 27 C, 59.7 uA at 85 C),
from a source of at least 1 MOhm in parallel with at most 0.2 pF. That
is the current into the pin: a source with 1 MOhm of its own must deliver
about 0.8 uA more, which its shunt takes at the pin's level. Every
current in the macro scales with the pin's current, which holds the pairs'
gm nearly constant over temperature. While en is high the pin sits one
nfet gate-source voltage above vss (0.81 V at tt).

The pins of lasquen_ctrl are listed below. Every input is registered on
the rising edge of clk.

==================  =========  ===================================================
pin                 direction  function
==================  =========  ===================================================
clk                 input      tag clock, 32 MHz at most
rst_n               input      asynchronous reset, low active
en_req, tx_req      input      requested enable and range
code_req[3:0]       input      requested bank code
dr_tx_req[3:0]      input      DR code of the transmit range
dr_listen_req[3:0]  input      DR code of the listen range
en, tx              output     to the macro's en and tx
code[3:0]           output     to code3..code0
dr[3:0]             output     to dr3..dr0, the DR code of the range that tx selects
ready               output     high when the oscillator has settled in its range
==================  =========  ===================================================

3. Operating conditions
-----------------------

The macro is specified under the conditions below.

============================  ===========================================
condition                     range
============================  ===========================================
supply vdd                    1.62 to 1.98 V
junction temperature          -40 to 85 C
process corners               tt; ss with high resistors and capacitors;
                              ff with low resistors and capacitors
reference current             50 uA x T / 300.15 K into iref, from at
                              least 1 MOhm parallel at most 0.2 pF
coil                          2.42 nH, Q of 9.3 at 2.4 GHz, centre tapped
output load                   50 fF on each of outp and outn
tag clock                     32 MHz at most
============================  ===========================================

The corners of the sign-off are tt at 1.80 V and 27 C, slow_cold (ss,
-40 C), slow_hot (ss, 85 C) and fast_hot (ff, 85 C). The rows that name
a supply run at 1.62 and 1.98 V at each corner. The coil model has no
temperature coefficient, so every hot figure assumes a coil at 27 C.

4. Control and timing
---------------------

lasquen_ctrl registers every request on clk and resets to power-down,
listen, code 8 and both DR codes 8. It holds one DR code for each range and
presents the one that tx selects, because the common-mode currents of the
two ranges come from different devices, and the DR code of the new range
reaches the pins on the same clock edge as tx. ready falls on the edge that
raises en or changes tx or the code, and rises exactly four clocks after the
last such edge (125 ns at 32 MHz).

When ready is high, the oscillation is within 10% of its final amplitude,
the bias has settled, and after a code change the frequency lies within
2 MHz of the new code's steady value. From 150 to 200 ns after the enable
edge to 500 to 550 ns after it the tank common mode moves by at most 10 mV,
the frequency by at most 2 MHz and the swing by at most 2%, at every corner,
supply and range (rows settle_cm, settle_freq and settle_swing), except
the common mode at the points that section 10 lists, where it moves by up
to 20.8 mV. A code change settles within 2 MHz in at most 125 ns
(code_step_settle). During a code change the frequency leaves the span of
the two codes' values for about one cycle at the edge, by up to 37.7 MHz,
which is beyond the own limit of 10 MHz (section 10).

The enable sequence is shown below. en_req is sampled on edge 2, which
raises en, and ready follows on edge 6.

.. code-block:: text

   edge     0     1     2     3     4     5     6     7     8     9     10
   clk      /--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
   en_req   _________/--------------------------------------------------------
   en       ____________/-----------------------------------------------------
   ready    ____________________________________/-----------------------------

A change of range is shown below. ready falls on the edge that changes tx
and rises four clocks later.

.. code-block:: text

   edge     0     1     2     3     4     5     6     7     8     9     10
   clk      /--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
   tx_req   ---------\________________________________________________________
   tx       ------------\_____________________________________________________
   ready    ------------\_______________________/-----------------------------

The tag must set code_req at least four clocks before it raises en_req.
With the code and en on one edge t90 doubled at tt on the earlier bank,
whose turning-off bits lifted their switch nodes through a 25 ns bias time
constant (doc/notes/code-with-enable.rst). The present bank holds its
switch nodes at vss in both states; the case was not run again on it, and
startup_ctrl keeps the code four clocks ahead of en. The logic is checked by three benches:
a reset test in Icarus, a self-checking bench in which lasquen_ctrl in
Icarus drives the Verilog-A model through ngspice's d_cosim, and the
transistor bench startup_ctrl, in which it drives the macro at every
corner. The stock OpenROAD flow places and routes it on sky130hd, and its
slack is given in section 5.

When en rises, a pulse (settle) shorts the 40 kOhm gate bias resistors,
joins 32 copies of each gate-line replica to its line and drives the centre
tap from a 260 Ohm divider, and a shorter pulse of about 8 ns adds four
mirror units to each mirror line. settle lasts about 35 ns at tt, 30 ns at
ff and 85 C and 50 ns at ss and -40 C, so that every bias line, the
coupling capacitors and the centre tap stand at their running levels when
the gate resistors are released. The oscillation then grows from the
1 mV imbalance, and t90 is 40 to 70 ns (section 5). outp and outn sit high
until the settle pulse ends, then low, and follow the tank once its swing
has grown, so the carrier should be taken after ready.

The listen slice of the transconductor runs whenever en is high. In
transmit the tx slice adds its tails, legs and cascodes, and the buffer is
enabled. With en low every current path from vdd is open, and iref is
held at vss, so it sinks whatever the reference delivers. Switch the
reference off with en. The gate bias lines are parked at the rails,
which keeps the pair fingers over the reference and replica units fully
on during the settle pulse, and two long pfet diodes keep the centre tap
near half the supply at tt and the slow corners. At ff and 85 C leakage
holds the centre tap at 1.27 V on a 1.62 V supply, and the settle divider
brings it to half the supply within the pulse.

5. Electrical characteristics
-----------------------------

The figures below are from a sign-off run of commit 3ea9095 on a clean
clone (``.ci/run`` with an empty HOME, which ended ``SIGNOFF OPEN`` for
signoff/lasquen.toml, with only the rows of signoff/pending failing, and
``SIGNOFF PASS`` for the two block configurations), and the typical
column, where that run has no tt point at 1.80 V, from the same benches run
at tt and 1.80 V on the same circuit. The table is printed by ``python3 -m
lasquen.results datasheet`` from those runs' values.csv files. Min and max
are the least and greatest figure over the four corners, the supplies of
1.62 and 1.98 V where the row names them, and the mismatch samples. Typical
is tt, 1.80 V and 27 C. Every transistor row is judged at the operating
code and trimmed DR of its corner, supply and range. The limit is the
specification's or, for the project's own rows, its own, and st. marks a
stretch row. The last column says what the figure was simulated on:
extracted means the transconductor and the bank as extracted layouts with
the other blocks at schematic level. Supply current is that of the vdd
pin in steady oscillation and excludes iref. Power-down current is that
of the vdd pin with en low and also excludes iref. README.md gives every
row at every corner.

======================  ==========  ========  =======  ======  ===========  =======================
row                     unit        min       typical  max     limit        simulated on
======================  ==========  ========  =======  ======  ===========  =======================
function_typical        % of vdd    104.8     104.8    104.8   >= 90        extracted
function_tx             % of vdd    99.68     104.8    105.2   >= 90        extracted
startup_tx              ns          40.88     43.78    63.17   <= 100       extracted
startup_listen          ns          51.77     59.35    70.37   <= 100       extracted
swing_tx                mV pp diff  795.2     1107     1340    >= 600       extracted
swing_listen            mV pp diff  481.8     673.2    855.3   >= 250       extracted
envelope_tx             %           0.05205   0.1139   0.1322  <= 5         extracted
envelope_listen         %           0.06186   0.07597  0.1437  <= 5         extracted
loop_gain_tx                        2.052     2.301    2.496   >= 2         extracted
loop_gain_listen                    1.505     1.664    1.817   >= 1.5       extracted
band                    MHz         29.31     33.72    40.42   >= 0         extracted
band_step               MHz         22.57     26.55    33.11   <= 40        extracted
band_model              MHz         32.03     36.64    39.88   >= 0         model
band_step_model         MHz         28.79     33.5     39.02   <= 40        model
tank_cm                 mV          4.196     7.005    32.91   <= 60        extracted
pushing                 MHz/V       8.881     8.881    48.01   <= 80        extracted
supply_current_tx       mA          7.939     7.939    7.939   <= 8         extracted
supply_current_listen   mA          4.478     4.478    4.478   <= 4.5       extracted
model_agreement         %           0.03878   0.1199   0.4088  <= 1         model against extracted
phase_noise_tx          dBc/Hz      -117.4    -116.6   -114.7  <= -110 st.  extracted
powerdown_current       uA          0.04064            3.48    <= 1 st.     extracted
logic_bench                         0         0        0       <= 0         RTL and model
logic_reset                         0         0        0       <= 0         RTL
flow_setup_slow         ns          15.2      15.2     15.2    >= 0         routed netlist
flow_hold_slow          ns          0.3703    0.3703   0.3703  >= 0         routed netlist
flow_setup_fast         ns          17.49     17.49    17.49   >= 0         routed netlist
flow_hold_fast          ns          0.2034    0.2034   0.2034  >= 0         routed netlist
flow_route                          0         0        0       <= 0         routed netlist
oscillation_tx                      2.158     2.301    2.301   >= 1         extracted
oscillation_listen                  1.568     1.664    1.679   >= 1         extracted
operating_code_centre   MHz         1.464     8.067    12.46   <= 20        extracted
operating_code_typical  MHz         8.067     8.067    8.067   <= 20        extracted
tank_cm_typical         mV          7.005     7.005    7.005   <= 60        extracted
startup_after_supply    ns          38.95     43.5     63.45   <= 100       extracted
startup_reenable        ns          38.08     44.94    60.15   <= 100       extracted
startup_ctrl_tx         ns          40.77     43.69    63.01   <= 100       extracted
ready_after_start       ns          61.98     81.3     84.21   >= 0         extracted
settle_cm_tx            mV          3.023     10.33    20.79   <= 10        extracted
settle_freq_tx          MHz         0.2228    0.6742   1.258   <= 2         extracted
settle_swing_tx         %           0.04607   0.3774   0.949   <= 2         extracted
settle_cm_listen        mV          0.483     4.307    14.14   <= 10        extracted
settle_freq_listen      MHz         0.004427  0.2544   1.074   <= 2         extracted
settle_swing_listen     %           0.002376  0.1665   0.4933  <= 2         extracted
code_step_excursion     MHz         5.55      25.57    37.74   <= 10        extracted
code_step_settle        ns          34.99     43.87    45.6    <= 125       extracted
======================  ==========  ========  =======  ======  ===========  =======================

The rows are those of the specification and of the project's own checks,
named as in signoff/lasquen.toml. The table has no tank_cm_mismatch row:
two of its forty runs (slow_cold samples 1 and 8) failed the trim bench's
settling check in transmit, because their common mode still moved 6.6 and
9.8 mV in the 25 ns window against 5 mV, and wrote no value. At their best
DR codes they sat 9.8 and 15.1 mV from half the supply. The forty runs'
logs give the worst common-mode error after trim as 20.0 mV at tt, 15.1 mV
at slow_cold, 31.4 mV at slow_hot and 23.1 mV at fast_hot, against 60 mV.
At the other supply end the samples were run only outside CI, on the
circuit of commit 7c06aa3, whose reference diode was narrower, and stopped
before they ended: slow_cold samples 2 to 5 at 1.98 V trimmed within 15.9
mV and fast_hot samples 2 to 6 at 1.62 V within 19.6 mV. They were not
rerun on this circuit. This is the one row of the specification that is
missed. Five rows stand in signoff/pending: tank_cm_mismatch, settle_cm_tx
(missed at tt, 1.98 V, slow_cold, 1.62 V and fast_hot, and 10.3 mV at the
typical point), settle_cm_listen (missed at fast_hot), code_step_excursion
(missed at tt, slow_hot and fast_hot) and the power-down stretch row (3.48
uA at fast_hot and 85 C against 1 uA), which gates nothing. Section 10
gives the reasons. The typical power-down current was not run, because the
row is judged at 85 C alone.

6. Choosing the code and trimming DR
------------------------------------

Each step of the bank code lowers the transmit frequency by 16 to 39 MHz,
more at the low codes than at the high ones (model, clean-clone CI run of
3ea9095). The operating code is the one whose running transmit frequency,
150 to 200 ns after the enable edge, lies nearest the band centre,
2.44175 GHz, and it moves with the process, the supply and the
temperature. It is 8 at tt, 6 at slow_cold, 4 and 5 at slow_hot (1.62
and 1.98 V) and 10 at fast_hot, from ``make codes`` on the circuit of
commit 3ea9095, and it lies 1.5 to 12.5 MHz from the centre. The
small-signal zero-phase frequency of the opened loop lies 17 to 43 MHz
below the running one at the operating code (extracted, clean-clone CI
run of 3ea9095), so it is not used (doc/notes/opcode-zero-phase-offset.rst).
Every bench reads the code and the DR codes of its corner and supply from
benches/codes_table.txt, and a product would find the code once with the
frequency-locked loop that is planned around the bank. In the model at tt
the listen range runs 13 to 20 MHz above transmit at the same code, more
at the low codes (model runs outside CI with the card that the clean-clone
CI run of 7c06aa3 fitted at tt). The model's frequency
against code at each corner is shown below, with the transistor
frequencies at the codes that bracket the band.

.. image:: plots/band_codes.png
   :width: 90%

DR sets the tank common mode. The cascode gates come from a replica of the
folding legs (1/20 of the listen legs, 1/10 of the transmit legs), which
nulls most of the systematic common-mode current, and DR trims the rest.
Each DR unit is an 8.9 kOhm res_high_po segment with its own switch; a low
bit puts its units in parallel with the listen R2 legs, which carry current
in both ranges, fifteen units on each leg at code 0 and none at code 15. A
code step moves the common mode by 32 to 54 mV at tt and by up to 83 mV at
slow_hot, 1.98 V, in listen, at the trimmed codes (operating points of
``make codes``). The best code of each range is found by an
operating-point search over the 16 codes and confirmed by a transient at
the operating code, whose common mode is read 150 to 200 ns after the
enable edge, once the bias has settled. The oscillation shifts the common
mode from its operating-point value, so a code that the transient moves is
run once more. lasquen_ctrl holds both codes. On the circuit of commit
3ea9095 the nominal part trims to 5 at slow_cold, 9 at tt, 8 to 11 at slow_hot
and 12 and 13 at fast_hot, and the range reaches 138 to 191 mV above the
slow_cold trim and 73 to 174 mV below the fast_hot trim, which holds the
ten mismatch samples of every corner (section 5). The steps are coarser
than the plan's 30 mV: the range was widened to reach the corners and the
mismatch at once (doc/notes/dr-range-at-slow-cold.rst).

7. Circuit and layout
---------------------


The blocks are listed below. Each is one SPICE subcircuit in spice/, with
the reason for each size beside the device.

==============  ============================================================
block           contents
==============  ============================================================
lasquen_gm      listen and tx slices, each an nmos and a pmos pair folding
                into cascodes through R1 and R2 legs; DR segments; coupling
                capacitors; gate bias resistors with their settle bypass;
                nmos and pmos capacitors on each tank node against supply
                pushing
lasquen_bias    nmos and pmos mirrors from iref (tails 5.8% over the iref
                law), a diode replica for each pair's gate line with 32
                copies switched in during settle, leg replicas for the
                cascode gates (1/20 listen, 1/10 transmit), enable and range
                gating, and the settle and mirror pulses
lasquen_ctap    7.2 kOhm divider, 1.2 kOhm settle divider, 7.6 pF bypass and
                the power-down keeper
lasquen_bank    fixed 0.13 pF capacitor and four binary units switched by
                nfet_01v8, switch nodes held at vss, gate drivers scaled to
                each bit's units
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
lasquen_gm      213.3 x 232.0 um    ``signoff run signoff/lasquen_gm.toml``
lasquen_bank    60.5 x 233.5 um     ``signoff run signoff/lasquen_bank.toml``
==============  ==================  =============================================

.. image:: plots/lasquen_gm.png
   :width: 45%

.. image:: plots/lasquen_bank.png
   :width: 15%

8. Behavioural model
--------------------

model/lasquen_osc.va is a continuous-time Verilog-A model that OpenVAF
compiles (``make model``). Its transconductance is
i = Imax tanh(Gm v_lag / Imax), where v_lag follows the tank voltage
through a first-order lag of time constant tau that carries the
transconductor's excess phase. The model adds the transconductor's own
capacitance and loss (c_load, g_load, buffer input included), the bank's
capacitance and loss at every code with the fixed capacitor, and the
centre-tap resistance. Each range has its own Gm, tau, Imax, c_load and
g_load, and the bank code and range pins blend their tables smoothly. The
coil is the same lumped subcircuit as in the transistor benches.

Every parameter comes from block runs at the corner being modelled, which
benches/model.py makes and fits each time it runs. The five transconductor
parameters of a range are fitted together to the differential admittance of
lasquen_gm with lasquen_bias and lasquen_buf, with the sense and output
ports tied as in the macro and DR at the range's code from the table, from
an .ac run and the fundamentals of .tran runs at 0.2, 0.4, 0.6 and 0.8 V
peak, all at 2.44 GHz. The DR code matters because the MOS capacitors on
the tank follow its common mode. A tau fitted to the small-signal phase
alone left the model 1.5% low in frequency at tt, because the
transconductor's capacitance falls as the swing grows, by 150 to 300 fF
from the .ac run to 0.8 V peak in the CI run of 2b5d2e9; the joint fit
follows it within 7 fF over the amplitudes at every corner. The bank's
capacitance and loss come from an .ac run of lasquen_bank at each
code, and the centre-tap resistance from a .dc current sweep into
lasquen_ctap. The model card of each run, with the run behind each value, is
kept in its folder as lasquen_fit.model. The parameters fitted at tt in the
clean-clone CI run of 3ea9095 are listed below.

==============  ===========  ===========  ========================
parameter       transmit     listen       meaning
==============  ===========  ===========  ========================
gm              11.92 mS     8.19 mS      small-signal Gm
tau             49.5 ps      49.6 ps      excess-phase lag
imax            1.812 mA     1.235 mA     tanh limit
c_load          932.3 fF     911.2 fF     block capacitance
g_load          132.8 uS     134.7 uS     block loss
==============  ===========  ===========  ========================

The bank gives 389 fF and 21 uS at code 0, 655 fF and 110 uS at code 8 and
877 fF and 177 uS at code 15, and the centre tap 1.00 kOhm. The agreement
with the transistors at the operating code is 0.12% at tt and at most
0.41% (slow_hot) over the corners, within the specification's 1%
(same run).

9. Verification
---------------

Every bench starts from the settled power-down state, drives the digital
pins through 500 Ohm with 100 ps edges, and feeds iref from an ideal
source of 50 uA x T / 300.15 K with 0.2 pF to vss, so the pin carries the
law of section 2 exactly. In every bench that enables the oscillator,
two sources in series with the coil (0.5 mV at each end) step the tank's
differential voltage by 1 mV at the onset of growth, the moment the tank's
own residue from the enable edge first exceeds 0.3 mV, so the loop starts
from a 1 mV imbalance when its gain is established. That moment falls
39 to 65 ns after the enable edge, at the end of the settle pulse, and each
start-up bench prints it as kick_ns (doc/notes/startup-kick.rst). Each bench
reads the operating code and the DR code of its corner, supply and range
from benches/codes_table.txt. The opened loop of the loop-gain and noise
benches runs in a circuit of its own. The benches are listed below.

================  =============================================================
bench             what it measures
================  =============================================================
startup_tx        t90, swing, envelope ripple, frequency, supply current and
                  buffer output swing from the enable edge, and the movement
                  of common mode, frequency and swing from 150 to 200 ns to
                  500 to 550 ns after it, transmit
startup_listen    the same in listen
startup_supply    t90 with en rising 5 us after a 1 us supply ramp
startup_reenable  t90 after en is low for one 32 MHz clock period
startup_ctrl      t90 in transmit with every logic pin driven by lasquen_ctrl
                  through d_cosim, and ready's margin over the start-up
loopgain_tx       opened-loop gain, tank resistance and Gm at the zero-phase
                  frequency, transmit
loopgain_listen   the same in listen
band              frequency at the codes bracketing the band, margin and step
pushing           frequency change over 1.62 to 1.98 V, holding the codes
                  of the point's own supply (a part trimmed at 1.62 or at
                  1.98 V)
opcode            running transmit frequency 150 to 200 ns after enable at
                  the table's code and its neighbours; fails on a stale table
trim              tank common mode at the best DR code in each range, judged
                  in oscillation 150 to 200 ns after enable; fails on a
                  stale table
code_step         per-cycle frequency through bank code steps 8 to 6, 6 to
                  8, 8 to 7 and 7 to 8 while enabled: excursion outside the
                  two codes' span and settling to within 2 MHz
noise             phase noise at 1 MHz, a Leeson estimate from the tank Q and
                  a noise factor from .noise on the opened loop
powerdown         supply current with en low
model             the model's frequency against the transistor oscillator's
                  at the operating code, from block runs and a fit
model_sweep       the model's frequency at all sixteen codes, band margin and
                  largest step
logic             the reset test in Icarus, and the self-checking bench in
                  which lasquen_ctrl drives the model through d_cosim
flow              setup and hold slack at the slow and fast corners with a
                  5% derate, and routing violations, of lasquen_ctrl through
                  the stock OpenROAD flow on sky130hd
================  =============================================================

The logic bench runs one sequence: enable in transmit at code 5, en
dropped and raised inside the ready count, a change to listen inside the
next count, a code change to 11 while enabled, a change back to transmit,
a reset between two clock edges and power-down. It counts a failure for
every ready edge that is not exactly four clocks after the last change of
en, tx or code, for ready rising while the envelope is more than 10% from
its final value, for every pin (en included) that does not carry its
request, for a tank that is not quiet while en is low, and for every phase
whose frequency or swing differs from the model run alone at that code and
range (0.2% and 3%). The reset test asserts every reset value. The planted
logic fault, ready three clocks after the edge, gives eight failures.

Four faults are planted in copies of the project by the sign-off's fault
check and must each fail their row: the pairs wired to their own tank
nodes (swing_tx), the bank's MSB built of four units in both its schematic
and its layout (band_step_model, through the model), the nmos pair's
coupling capacitors crossed in the layout (LVS of lasquen_gm), and the
ready count one clock short (logic_bench).

ngspice has no periodic noise analysis, so the phase-noise figure is an
estimate and not a simulation of the running oscillator.

The start-up in both ranges at tt and 1.80 V is shown below, from the
clean-clone run of 3ea9095 (``make plots``).

.. image:: plots/startup_tt.png
   :width: 80%

The opened-loop gain and phase at tt and 1.80 V are shown below, from the
same run. The oscillation sits at the zero-phase frequency, below the peak
of the gain because of the transconductor's excess phase.

.. image:: plots/loopgain_tt.png
   :width: 80%

The phase-noise estimate at tt is shown below. It is Leeson's relation with
the tank Q and a noise factor from .noise on the opened loop, not a
simulation of the running oscillator.

.. image:: plots/noise_tt.png
   :width: 70%

10. Open items
--------------

signoff/pending lists every row that is not met. The tank common mode
still moves by more than the own limit of 10 mV after ready in transmit at
fast_hot (both supplies), slow_cold (1.62 V) and tt (1.98 V), and in listen
at fast_hot, by up to 20.8 mV: the pair gates' mean voltage shifts as the
swing grows and relaxes through the 40 kOhm gate resistors
(doc/notes/settle-drift-at-large-swing.rst). The frequency and the swing
hold their limits there. A bank code step leaves the span of the two
codes for about one cycle at the edge by up to 37.7 MHz, against the own
limit of 10 MHz, after three attempts (doc/runs.rst, section 19). The
power-down current is 3.48 uA at fast_hot and 85 C against the stretch
row's 1 uA, and its leakage has not been broken down by device. The DR
range holds the corners and the ten mismatch samples of each, but its
steps, up to 83 mV, are coarser than the plan's 30 mV, and the replica
sinks behind the corners' systematic common mode are not mended
(doc/notes/dr-range-at-slow-cold.rst). At slow_cold two samples fail the
trim bench's settling check in transmit, because their bias creeps after
the settle pulse as in settle_cm_tx, so the mismatch row has no figure
there (section 5). The loop gain clears
its limits by 0.3 to 2.6% at fast_hot, 1.62 V (section 5), short of the 5%
aimed at, and the reference and coil
tolerances over which every row holds have not been stated yet.

The tank's MOS capacitors against supply pushing are simulated without
channel or gate resistance, which the kit's model does not give them.
Estimated at fast_hot and 1.62 V from the model's channel conductance at
the operating point and from 48.2 Ohm per square of poly in fingers
contacted at both ends, their Q at 2.44 GHz is about 63 for the nmos and 30
for the pmos capacitors; together they would take about 3% of the tank's
conductance and about as much loop gain, against the 0.3% by which the
listen loop gain there clears its limit (section 5). At ss and 85 C the
pmos Q falls to about 20 (about 3.7% in all); at ss and -40 C the pmos
capacitors sit below threshold and the estimate does not apply. These are
hand estimates on the circuit of 2b5d2e9, made outside CI; no bench
includes the loss.

With a winding temperature coefficient of 3.3e-3 per K the listen loop gain
at fast_hot and 1.62 V falls from 1.59 to 1.40 on the schematic
transconductor, and the oscillator still starts in 26.7 ns (doc/runs.rst,
section 9).

The kit has no Liberty view above 1.95 V, so the flow's fast corner is
ff_n40C_1v95 and the last 30 mV of the supply are left to the 5% derate.
Both corners are timed on the platform's one set of extraction rules. The
model's largest code step at slow_cold, 39.02 MHz, lies within 0.98 MHz of
the specification's 40 MHz.
