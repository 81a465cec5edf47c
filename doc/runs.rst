Lasquen run records
===================

These runs were made outside CI with the commands given. Sections 1 to 4 are
from the schematic of commit 20b0532 (kit models, junction areas, estimated
wire loads). From section 5 on, the bank is its extracted layout and the
other blocks are schematic, unless a section says otherwise.

1. Opened loop at slow_hot
--------------------------

Made by ``signoff sim signoff/lasquen.toml loopgain_tx --corner slow_hot`` and
the same for loopgain_listen. The bench opens the loop at the coupling caps,
loads the tank with a replica of the coupling networks, and finds the
operating code (3 at this corner). The run was made on the design with 30
listen tail units (commit 20b0532). \|Gm\| is the loop gain over the tank
impedance at the zero-phase frequency, and its phase is the negative of the
tank's phase there.

The results are listed below.

========  =======  =========  =========  =======  =======  ==========
range     f0 GHz   gain       Gm, mS     phase    Rp ohm   Z, ohm
========  =======  =========  =========  =======  =======  ==========
transmit  2.447    1.71       5.96       -21.8    310      288
listen    2.464    1.39       4.68       -22.8    323      298
========  =======  =========  =========  =======  =======  ==========

2. Tank loss at the operating code
----------------------------------

Made by ``signoff sim signoff/lasquen.toml loopgain_tx --corner tt`` (and
loopgain_listen), then ``python3 benches/tankloss.py
build/signoff/lasquen.sim.loopgain_tx/spec/loopgain_tx/tt`` on the run
folder, on commit 20b0532. The script removes one part of the opened loop
at a time from a copy of the run deck, holds the bank at the operating code
(8 at tt) and reads the parallel resistance, 1/Re(Y), at the complete loop's
zero-phase frequency: 2.4336 GHz in transmit and 2.4502 GHz in listen.

The results are listed below.

=======================================  ==============  ============
opened loop                              transmit, ohm   listen, ohm
=======================================  ==============  ============
complete                                 299.5           312.3
without the buffer                       302.7           313.3
without the replica gate networks        304.9           318.1
without the bank                         308.1           321.8
without the transconductor's outputs     330.3           337.3
=======================================  ==============  ============

The coil alone is about 340 ohm (Q of 9.3 at 2.4 GHz, tested in
tests/test_coil.py); the centre-tap network and the coil's substrate network
take the rest. The cascode outputs are the largest single loss, 31 ohm in
transmit, where the tx slice's cascodes add to the listen slice's. The
buffer costs 3 ohm in transmit and 1 ohm in listen, where it is off.

3. Start-up against the solver
------------------------------

Made by ``signoff sim signoff/lasquen.toml startup_tx --corner tt`` and again
with ``--at fine=1``, which halves the maximum time step (2 ps to 1 ps) and
divides reltol by 10 (1e-3 to 1e-4), both on commit 20b0532.

The results are listed below.

=======  =============  ============  ========
supply   t90, default   t90, fine     change
=======  =============  ============  ========
1.80 V   25.909 ns      25.910 ns     0.001 ns
1.62 V   23.141 ns      23.139 ns     0.002 ns
1.98 V   23.716 ns      23.714 ns     0.002 ns
=======  =============  ============  ========

t90 moves by far less than 1 ns.

4. Loop gain attempts
---------------------

The loop_gain_tx and loop_gain_listen rows are missed. Four attempts were
recorded, each at tt with the transmit and listen loop gains, all on the
schematic. Attempts 1 to 3 were made on the designs of their time, up to
commit e2383d9; attempt 2's scratch bench was not kept.

#. Legs at 0.3 V, pair devices 80 um (nmos) and 160 um (pmos), loopgain
   benches through signoff: 1.54 transmit, 1.23 listen.
#. Pair devices twice as wide with coupling caps scaled to keep kappa at 0.9,
   scratch opened-loop bench with an ideal tank: 1.83 transmit against 1.90
   before, 1.51 listen against 1.52 before. The added fold-node and gate
   capacitance cancels the higher gm/Id.
#. Legs at 0.4 V (R1, R2 and their replicas one third longer), loopgain
   benches through signoff: 1.66 transmit, 1.32 listen at tt; worst corner
   fast_hot, 1.40 transmit and 1.11 listen.
#. Tail headroom raised from 0.24 to 0.36 V (gate-line replica resistors
   from 6.4 to 9.6 kOhm) and the listen tails from 24 to 30 mirror units
   (1.2 to 1.5 mA), taking the listen supply current at tt to 4.45 mA
   (doc/notes/hot-listen-gain.rst). The full sign-off run on commit
   20b0532 (``signoff run signoff/lasquen.toml -j 6``) gave:

   =========  ========  =========  ========  ========
   range      tt        slow_cold  slow_hot  fast_hot
   =========  ========  =========  ========  ========
   transmit   1.85      2.24       1.71      1.56
   listen     1.51      1.84       1.39      1.28
   =========  ========  =========  ========  ========

   loop_gain_listen is met at tt and slow_cold and missed at slow_hot and
   fast_hot; loop_gain_tx is met at slow_cold only.

The measured \|Gm\| in listen is 5.12 mS at tt and 4.48 mS at fast_hot, from
1.5 mA in each of the nmos and pmos pair tails, and the opened-loop phase
lag is 18 to 23 degrees. At fast_hot the tank is 287 ohm at the zero-phase
frequency, so a listen gain of 1.5 there needs about 5.2 mS, some 17% more
than measured, and with it about 17% more pair current. The listen supply
current at tt is 4.45 mA against the specification's 4.5 mA limit, so that
current is not there to move. The rows stay in signoff/pending with the best
figures above.

5. Loop gain, second design step
--------------------------------

This step changed the reference and the transconductor's sizing together.
Every attempt was judged at the four corners and both supplies by
``signoff sim signoff/lasquen.toml loopgain_tx loopgain_listen -j 4``, with
the bank drawn and extracted. The aim on the schematic is 2.2 in transmit and
1.65 in listen at every point, so that the extracted transconductor keeps
the specification's 2.0 and 1.5. The worst point of each attempt is listed
below.

========  ======================================================  ==============  ==============
attempt   change                                                  transmit        listen
========  ======================================================  ==============  ==============
A         PTAT iref (50 uA x T / 300.15 K), coupling caps 27 and  2.06, fast_hot  1.51, fast_hot
          40 um square, tx slice at 5/3 of its first size,        1.62 V          1.62 V
          pair-current replica sinks stacked on tail units
          (commit 3769e26)
B         A with the pairs 1.5 times wider (120 and 240 um), the  2.15, fast_hot  1.58, fast_hot
          caps at 33 and 49 um to keep kappa, and the fixed       1.62 V          1.62 V
          capacitor cut from 22.4 to 19.0 um square (scratch)
C         B with the nmos cascodes twice as wide (120 um,         2.22, fast_hot  1.62, fast_hot
          tx 33.4 um) (commit ac8c8e9)                            1.62 V          1.62 V
D         C with 29 listen tail units, gate-bias replicas at      2.17, fast_hot  1.57, slow_cold
          half current, a six-unit buffer tail and the cascode-   1.62 V          1.62 V
          current replicas re-centred, to bring the supply
          current under its limits (commit 9258a9b)
E         D with the pmos reference unit run at the tails' drain  2.18, fast_hot  1.59, fast_hot
          voltage under a pair-finger stack, 25 listen and 12     1.62 V          1.62 V
          transmit pmos tail units, and the transmit common
          mode re-centred (commits cb63d8a and 9761b6b)
========  ======================================================  ==============  ==============

Attempt A left the slow corners at bank code 0 with the transmit frequency
at 2.398 GHz, below the band, because the larger coupling caps and the drawn
bank added tank capacitance. B re-centres the band with a smaller fixed
capacitor: code 7 is the operating code at tt, 3 at the slow corners and 12
at fast_hot. Variants of C were measured and dropped: nmos cascodes 1.5
times wider gave 1.61 in listen, pmos cascodes 1.5 times wider gave 1.57 and
pmos cascodes at 0.75 gave 1.59.

In D the pmos tails carried 80% of their mirror ratio at tt and 64% at ss,
-40 C, because the pmos reference was a plain diode at 1.07 V and the tails'
drains sit at 0.32 V, and the l=0.25 unit's output conductance is high. E runs
the reference unit at the tails' drain voltage, so the tails carry their full
ratio at every corner, and takes back the current in fewer units.

Design E is the one in the repository. Its loop gains at every point are
listed below.

==========  ==============  ==============  ==============  ==============
corner      transmit 1.62   transmit 1.98   listen 1.62     listen 1.98
==========  ==============  ==============  ==============  ==============
tt          2.34            2.58            1.69            1.86
slow_cold   2.34            2.58            1.68            1.85
slow_hot    2.47            2.75            1.79            1.99
fast_hot    2.18            2.44            1.59            1.78
==========  ==============  ==============  ==============  ==============

Both rows are met on the schematic at every point. The aims are missed at
fast_hot and 1.62 V alone, by 1% in transmit and 3.5% in listen. The remaining losses at fast_hot and
1.62 V are the pmos cascodes' drain voltage (0.28 V against a saturation
voltage of 0.18 V, because the tank common mode there sits 65 to 69 mV high
at DR code 8) and the fold fraction of about 0.65 on both sides. More pair
or cascode width adds fold-node and tank capacitance and gave less than it
cost in attempts B and C. More current is not available, as section 6
shows.

6. Supply current at typical
----------------------------

Made by ``signoff sim signoff/lasquen.toml startup_tx --corner tt --at
vdd=1.8 -j 1`` and the same for startup_listen, as the average supply
current from 120 to 160 ns in steady oscillation. The iref source is not
included.

=========  ==============  ==============  ==========
design     transmit, mA    listen, mA      notes
=========  ==============  ==============  ==========
C          8.17            4.58            both over the specification's limits
D          7.90            4.43            limits 8.0 and 4.5 mA
E          7.89            4.43            limits 8.0 and 4.5 mA
=========  ==============  ==============  ==========

The wider pairs of B and C raised the current by about 0.1 mA because the
tails' drains sit higher and the tails' output conductance passes more
current. A version of D with every cascode replica at 1/40 instead of 1/20
drew 7.83 and 4.37 mA but moved the tank common mode by up to -300 mV at the
slow corners, because its sink devices fell below the 5 um mirror unit's
width. It was dropped.

7. Crossings
------------

Each block's shortest bench was run once at four crossings of the corners
that the sign-off does not hold: ss at -40 C and 1.62 V with res and cap low,
ff at 85 C and 1.62 V with res and cap high, and sf and fs at 27 C and
1.80 V. The runs were made on commit cb63d8a with a scratch copy of the
configuration whose corners were these four, by ``signoff sim`` on
loopgain_tx, loopgain_listen, startup_tx (the buffer), trim (the centre tap
and the common mode) and powerdown, and on bank_step for the bank. Every
figure is from the schematic with the bank extracted.

=================  =============  =============  =============  =============
figure             ss, -40 C,     ff, 85 C,      sf, 27 C,      fs, 27 C,
                   1.62 V, low    1.62 V, high   1.80 V         1.80 V
=================  =============  =============  =============  =============
loop gain, tx      2.14           2.25           2.49           2.45
loop gain, listen  1.53           1.65           1.79           1.76
t90, tx            25.4 ns        23.9 ns        19.1 ns        15.6 ns
tank swing, tx     728 mV         1078 mV        1104 mV        1106 mV
output swing       92 %           105 %          105 %          105 %
supply current tx  5.82 mA        8.55 mA        7.83 mA        7.92 mA
tank_cm, trimmed   5.1 mV         12.3 mV        16.0 mV        26.7 mV
tank_cm, raw       102 mV         71 mV          20 mV          6 mV
power-down         0.5 nA         1.26 uA        4.5 nA         52 nA
bank step          34.0 fF        47.4 fF        41.2 fF        39.9 fF
=================  =============  =============  =============  =============

Every block works at every crossing and every row of the specification is
met there, with two exceptions that are not rows at these points. The
transmit supply current is 8.55 mA at ff, 85 C, because the PTAT reference
gives 19% more current at 85 C; the specification states supply current at
the typical corner. Power-down current is 1.26 uA at ff, 85 C, which is the
stretch row already missed at fast_hot. The buffer's output swing at ss,
-40 C with res and cap low is the closest to its limit (92% against 90%).
No case was added to the configuration.

8. Common mode and the DR range
-------------------------------

The tank common mode before trim and the DR codes that bring it back were
measured by a scratch copy of the trim bench that stops after its
operating-point sweep of the 16 DR codes in each range, at every corner and
supply and with 30 mismatch samples at tt and slow_cold (``signoff sim
signoff/lasquen.toml trim --samples 30``). The DR LSB is 23 mV (transmit)
and 29 mV (listen) at tt.

The nominal common mode at DR code 8 on commit 9761b6b is listed below, in
mV from half the supply.

==========  ============  ============  ============  ============
corner      tx, 1.62 V    tx, 1.98 V    listen 1.62   listen 1.98
==========  ============  ============  ============  ============
tt          6             0             -10           -16
slow_cold   -65           -80           -61           -73
slow_hot    -97           80            -56           46
fast_hot    89            89            69            68
==========  ============  ============  ============  ============

The 30-sample runs on the designs D (commit 9258a9b) and E (commit
cb63d8a) gave the spread below, in mV at DR code 8.

======  =========  =======  ======  =======  =========  ===============
design  corner     range    mean    sigma    range      codes used
======  =========  =======  ======  =======  =========  ===============
D       tt         tx       -27     49       -110, 91   3 to 12
D       tt         listen   -35     47       -115, 54   4 to 10
D       slow_cold  tx       -49     57       -150, 90   1 to 12
D       slow_cold  listen   -40     52       -124, 55   3 to 10
E       tt         tx       -35     66       -153, 117  1 to 13
E       tt         listen   -22     62       -134, 144  4 to 12
E       slow_cold  tx       -113    75       -241, 73   0 to 11
E       slow_cold  listen   -77     69       -208, 116  0 to 12
======  =========  =======  ======  =======  =========  ===============

The transmit common mode of E was re-centred by 30 mV after these runs
(commit 9761b6b), which moves its slow_cold mean to about -83 mV.

The DR range covers the systematic spread of the corners but not four sigma
of mismatch. Four sigma is 190 to 300 mV, and the range on either side of
code 8 is 7.5 LSB, about 170 mV in transmit and 215 mV in listen. Two
experiments on scratch copies located the dominant term. Making the nmos
unit that feeds the pmos mirror and the pmos reference unit four units each
cut sigma at tt from 62 to 45 mV (ten samples), because a ratio error
between the nmos and pmos mirrors moves every nmos cascode current against
every pmos cascode current. It costs 150 uA, which the listen supply
current does not have. Legs of four times the area and replica cascodes of
four times the width moved no sample by more than 10 mV. Covering four sigma
needs a fifth DR bit, with its pin, or a common-mode loop on the cascode
currents; neither is built, and the item stays in signoff/pending. The
``make mismatch`` target runs the trim bench itself with 30 samples at tt
and slow_cold; its result is recorded in section 10.

9. Coil temperature
-------------------

The specification's coil has no temperature coefficient. One run at
fast_hot and 1.62 V gave the coil's winding resistance a coefficient of
3.3e-3 per K from 27 C (a copy of spice/lasquen_coil.spice with tc1 on
rhalfa and rhalfb, so the windings carry 19% more resistance at 85 C), on
commit 9761b6b, by ``signoff sim signoff/lasquen.toml loopgain_tx
loopgain_listen startup_tx startup_listen --corner fast_hot --at vdd=1.62``.

=====================  ==============  ==============
figure                 coil at 27 C    coil at 85 C
=====================  ==============  ==============
loop gain, transmit    2.18            1.92
loop gain, listen      1.59            1.40
t90, transmit          18.5 ns         18.7 ns
t90, listen            24.3 ns         26.7 ns
tank swing, transmit   1081 mV         920 mV
tank swing, listen     694 mV          553 mV
=====================  ==============  ==============

With a hot coil the oscillator still starts and settles, but both loop-gain
rows would be missed at this point. Every hot figure in the datasheet and
README assumes a coil at 27 C.

10. Mismatch, 30 samples
------------------------

``make mismatch`` ran the trim bench with 30 mismatch samples at tt and at
slow_cold on commit f4fb3c5, with the transconductor at schematic level and
the bank extracted. The bench searched DR in both ranges and judged the
common mode in oscillation. The run took 85 minutes on the machine, shared
with other work. The results are listed below, in mV from half the supply.

==========  ===========  ===========  ==========  ==========  ==========
corner      worst after  mean after   raw, mean   raw, sigma  raw, worst
            trim         trim
==========  ===========  ===========  ==========  ==========  ==========
tt          34.6         15.2         50.4        44.5        146.1
slow_cold   33.8         12.4         93.1        58.0        210.0
==========  ===========  ===========  ==========  ==========  ==========

Raw is the worse range's common mode at DR code 8 before trim, as a
magnitude. Every sample is trimmed within the specification's 60 mV. The
transmit codes used run from 4 to 15 at tt and from 0 to 14 at slow_cold,
and the listen codes from 5 to 14 and from 2 to 14, so one sample at each
corner already needs an end of the range. That agrees with section 8: the
range covers about three sigma.

11. Loop gain on the drawn core
-------------------------------

With the transconductor drawn (commit 9504cf9 onwards), the band moved down
by about 3%, because the extracted fold and tank nodes carry 48 to 104 fF
and 92 to 96 fF of wiring against 10 and 20 fF estimated. The fixed
capacitor was cut again, from 19.0 to 17.6 um square (0.62 pF), to re-centre
it. The CI run of commit 892e4cc then gave the worst loop gains below, on
the extracted transconductor and bank, over both supplies at each corner.

==========  ==========  ==========
corner      transmit    listen
==========  ==========  ==========
tt          2.18        1.59
slow_cold   2.12        1.55
slow_hot    2.24        1.64
fast_hot    2.05        1.51
==========  ==========  ==========

Both rows are met at every point, with 2.4% margin in transmit and 0.7% in
listen at fast_hot and 1.62 V. Most of the extracted fold-node capacitance
is coupling between neighbouring fingers inside the devices, and it costs
about 4 degrees of extra lag at the operating frequency.

12. Supply pushing
------------------

The CI run of commit 892e4cc missed the pushing row at slow_hot
(96.4 MHz/V) and fast_hot (80.8 MHz/V). The frequency rose with the supply
at every corner, so the tank capacitance fell by 2 to 3% from 1.62 to
1.98 V. The large-signal capacitance that each block puts on the tank was
taken from the fundamental of its tank current over the last 30 ns of the
pushing transient, in a copy of the bench deck at schematic level that
reproduced the bench's frequencies to 0.01 MHz. At slow_hot 1 fF
differential is worth 1.96 MHz/V. The results are listed below in fF
differential.

================================================  =========  =========  ======  =======
contributor (slow_hot, code 9)                    1.62 V     1.98 V     change  MHz/V
================================================  =========  =========  ======  =======
nmos cascode drains, listen slice                 83.1       67.3       -15.9   31.2
nmos cascode drains, transmit slice               30.6       24.6       -6.0    11.8
pmos cascode drains, listen slice                 74.9       70.3       -4.7    9.2
pmos cascode drains, transmit slice               27.0       25.9       -1.1    2.2
pmos pair gates through the 4.8 pF coupling caps  161.5      153.2      -8.3    16.3
nmos pair gates through the 2.2 pF coupling caps  107.2      102.4      -4.9    9.6
bank (fixed MIM, units, off switches)             1232.6     1230.7     -1.9    3.7
buffer inputs                                     7.7        7.6        -0.1    0.2
total                                                                   -42.9   84.1
================================================  =========  =========  ======  =======

The cascode rows hold the reactive part of the transconductor's own output
current, set by the fold-node pole, as well as the drain junctions. Small
signal accounts for about half of the shift. With the transconductance
removed the tank resonance moved by 21.4 MHz/V, of which the nmos cascode
drain junctions gave about 6 and the bank's off switches about 3, and the
opened loop's zero-phase frequency moved by 44.4 MHz/V as the
transconductor's phase went from -24.5 to -22.6 degrees. The remaining
40 MHz/V come from the amplitude. The swing rises 20% from 1.62 to 1.98 V
while the cascodes' headroom rises more, so they spend less of each cycle
in triode (the nmos cascode has about 30 mV across it at the trough at
1.62 V). Forcing the tank common mode to exactly half the supply made
pushing worse (109 MHz/V), holding the bank's off-switch nodes at a fixed
1.62 V gained only 3.5 MHz/V, and R1 legs 15% lower gave 78.2 MHz/V. These
three were scratch runs, not attempts.

Attempt 1 added a pair of nmos MOS capacitors to lasquen_gm, one on each
tank node (w=90 um, l=0.5 um, source, drain and body on vss). The tank
common mode follows the supply, so their capacitance rises with it, from
163.6 to 179.3 fF differential at slow_hot, against the fall of the other
parts. They need no bias and draw no current. The bank's fixed capacitor
was cut from 17.6 to 14.9 um square (0.62 to 0.44 pF) to keep the band
centred. The gm layout got a row of these devices, and the bank layout a
via4 clipped to its metal5 strip beside the smaller fixed capacitor after
its first DRC run. Pushing, worst of the operating code's runs, in MHz/V:

====================================  ======  ==========  ==========  ==========
netlist                               tt      slow_cold   slow_hot    fast_hot
====================================  ======  ==========  ==========  ==========
schematic, before                     56.2    66.2        84.1        80.7
schematic, attempt 1                  34.5    17.4        57.9        59.7
extracted, before (CI of 892e4cc)     63.1    74.7        96.4        80.8
extracted, attempt 1                  43.5    26.1        53.4        64.6
====================================  ======  ==========  ==========  ==========

On the extracted blocks with the capacitors, loop gain at 1.62 V was 2.170,
2.129, 2.248 and 2.042 in transmit (tt, slow_cold, slow_hot, fast_hot), and
listen 1.554 at slow_cold and 1.507 at fast_hot. Supply current at tt and
1.80 V was 7.850 and 4.431 mA. The kit's model gives this device no channel
resistance, so the capacitors' own loss is simulated as about 0.4% of the
tank conductance. A channel Q of about 40 at l=0.5 um would take about 2%
of the tank's Q, which is not simulated and which the listen loop gain at
fast_hot and 1.62 V (0.5% over its limit) could not absorb. The figures of
this section are from ``signoff sim`` runs of the pushing, loopgain,
startup and trim benches on a copy of commit b8cbcfc with the change of
commit 10e59ba applied, schematic where the tables say so and otherwise
extracted, on the per-finger netlist of ``signoff`` itself. The whole
sign-off of the change is the CI run of commit c1e87f2 listed in README.md,
which gave the same pushing figures.

13. Control logic
-----------------

lasquen_ctrl was taken through the stock OpenROAD flow for sky130hd by
``make flow`` (flow/run.py, two threads) on commit 00c2aa4. Yosys reads the
SystemVerilog through its slang front end and maps 17 registers. The flow
repairs setup and hold at both corners below, with a hold margin of 0.1 ns.
The routed block is then timed one corner at a time in OpenROAD, from the
flow's OpenRCX extraction and flow/lasquen_ctrl.sdc with its 5% derate
(early 0.95, late 1.05). The platform has one set of extraction rules, so
both corners use the same nominal parasitics.

The corners are the kit's Liberty views listed below.

======  ==============================  ==========================================
corner  view (sky130_fd_sc_hd__)        reason
======  ==============================  ==========================================
slow    ss_100C_1v60                    below 1.62 V and above 85 C
fast    ff_n40C_1v95                    the fastest view, none is made above 1.95 V
======  ==============================  ==========================================

The constraints model the tag's own logic on the same clock. They are listed
below.

=================================  ==========================
constraint                         value
=================================  ==========================
clock period                       31.25 ns
clock uncertainty, setup and hold  0.20 and 0.05 ns
input delay, max and min           12.5 and 0 ns
input driver                       sky130_fd_sc_hd__buf_2
output delay, max and min          12.5 and 0 ns
output load                        5 fF
=================================  ==========================

The run gave the figures below. route_violations counts the markers of the
detailed router's final DRC report, which must agree with the route step's
metrics, plus nets that break the antenna rule.

=====================  ========
figure                 value
=====================  ========
setup_slack_slow_ns    15.94
hold_slack_slow_ns     0.501
setup_slack_fast_ns    17.68
hold_slack_fast_ns     0.208
route_violations       0
=====================  ========

The hold figures are the narrow ones. The inputs may change at the clock
edge itself, while the clock tree delays the registers' clock by about
0.45 ns at the slow corner, so the flow inserted 15 hold buffers at clock
tree synthesis. Five runs of the whole script, two of them under ``signoff
sim``, gave the same figures and took 65 to 84 s of wall time.

The reset test (rtl/lasquen_ctrl_reset_tb.sv, run by benches/logic.py)
holds rst_n low with every request input unknown and checks all 11 output
bits once before the first clock edge, at four clocks in reset and at ten
clocks after release with known requests. It found no unknown bit in its
15 checks. A scratch copy of the design that left ready out of the reset
gave 5.

The logic fault tests/faults/ready_early.patch restarts the ready count at
one instead of zero. It was applied with ``git apply`` to a copy, where the
changed design compiled in Icarus and synthesised in Yosys. In a scratch
testbench, not kept, ready then rose on the third edge after the edge that
raised en, and on the third after a change of tx, against the fourth for
the committed design. Its [[fault]] entry fails logic_bench, where the
count of four clocks fails at each of the three edges that restart it
(caught in the CI runs of cebe300 and later).

14. Start-up under the control logic
------------------------------------

The startup_ctrl bench runs the transmit start-up with every logic pin of
the macro driven by lasquen_ctrl, which runs in Icarus inside ngspice
through the d_cosim model (rtl/lasquen_ctrl_cosim.sv, compiled by ``make
rtl``). A 32 MHz clock with 100 ps edges, rst_n and the requests come from
bench sources through adc bridges. The logic's outputs reach the 500 Ohm
pin resistors through dac bridges with 100 ps edges from 0 V to the
supply. The requests are en, transmit, the operating code from the bench's own
search and DR code 8 in both ranges. Reset is released at 2 ns, the first
rising clock edge at 10 ns brings the code and tx to the pins, and en_req
rises at 120 ns, so en follows on the edge at 135 ns. t90 is counted from
the crossing of the en pin through half the supply. ready_margin_ns is the
rise of ready less the t90 instant, at which the envelope last rises
through 90% of its final value. The run fails when the tx, code or DR pins
do not sit within a tenth of the supply of their requested levels at its
end. ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices, and
the bench sets xtrtol to keep the 7 of the other start-up benches.

A first form of the bench raised en on the same edge as the code, at 10 ns.
On commit 49f3b1c it gave t90 of 33.18 ns at tt (code 6) and 40.17 ns at
slow_hot (code 3) against 16.52 and 21.84 ns in startup_tx, and 17.60 ns at
fast_hot (code 10). The logic leaves reset at code 8, and an operating code
below 8 turns bank bit 3 off on the enable edge. The switch nodes of that
bit then rise through the bank's 25 ns bias time constant, from 0.3 V at
26 ns to 1.1 V at 50 ns at tt, while the envelope overshoots to 1.14 V and
falls back to 0.72 V. A scratch copy of startup_tx at tt with no logic, and
the code word stepped from 8 to 6 at the enable edge, gave 34.6 ns, so the
logic itself is not the cause. The bench now sets the code four clocks
(125 ns, five time constants) before en, as the datasheet asks of the tag,
and doc/notes/code-with-enable.rst records the case.

The figures below were made by ``signoff sim signoff/lasquen.toml
startup_ctrl --corner CORNER -j 1`` at each corner's own supply, with the
code set before en, on the working tree of commit 7c69173 with
benches/startup_ctrl.sp as committed next. They are on the extracted
transconductor and bank, with the bias, centre-tap and buffer blocks at
schematic level. Times are in ns.

==========  ======  =====  =======  =======  ==========  ========  =======
corner      supply  code   en edge  t90      t90,        ready     run
                                             startup_tx  margin    time
==========  ======  =====  =======  =======  ==========  ========  =======
tt          1.80 V  6      135.07   16.40    16.52       108.58    81 s
slow_hot    1.62 V  3      135.07   21.76    21.84       103.23    89 s
==========  ======  =====  =======  =======  ==========  ========  =======

The startup_tx column is from ``make typical`` and the CI run of c1e87f2.
ready rises at 260.05 ns, four clocks after the edge that raises en. The
other corners are covered by the CI run.

Moving the shared lines of oscillator.inc into macro.inc left the figures of
startup_tx, startup_listen and startup_reenable (tt, 1.80 V), loopgain_tx
(tt, 1.62 V) and powerdown (tt, 85 C) as they were, except for startup_tx's
ripple, 0.199379% against 0.199377%.

15. Behavioural model
---------------------

The model bench fits model/lasquen_osc.va from block runs at its corner and
compares its frequency with the transistor oscillator's at the operating
code (benches/model.py, lasquen/modelrun.py). Two fits were run at tt with
``signoff sim signoff/lasquen.toml model --corner tt``, on the extracted
transconductor and bank with the other blocks at schematic level.

The first fit took Gm and tau from the small-signal Y21 of lasquen_gm with
the outputs held, c_load and g_load from Y11 + Y12 + Y22, and Imax from the
fundamental of the active current at three amplitudes. The model ran at
2450.36 MHz against 2487.21 MHz, 1.48% low. The block's differential
admittance with sense and outputs tied, at 2.44 GHz, shows why. Its
capacitance falls with the swing, as listed below, and a fixed c_load with
the small-signal phase of 27 degrees kept several tens of fF too much at
the oscillation's own swing.

=================  ===========  ===========  ===========  ===========
amplitude, peak    0 (.ac)      0.2 V        0.4 V        0.6 V
=================  ===========  ===========  ===========  ===========
conductance (mS)   -7.20        -5.61        -3.73        -2.70
capacitance (fF)   953          888          798          742
=================  ===========  ===========  ===========  ===========

The second fit, now in the bench, fits the five parameters of each range
together to these admittances (and 0.8 V peak), and leaves at most 4 fF
between model and block at any amplitude. Its tau is 48 ps (36 degrees at
2.44 GHz) against 33 ps for the small-signal phase alone. The model then
ran at 2494.89 MHz, 0.31% high.

The CI run of commit cebe300 gave the figures below at each corner's own
supply.

==========  ====  ==============  ==============  =========  ==========  ==========
corner      code  transistor      model           error      model band  model
                  (MHz)           (MHz)           (%)        margin      largest
                                                             (MHz)       step (MHz)
==========  ====  ==============  ==============  =========  ==========  ==========
tt          6     2487.21         2494.89         0.31       41.29       36.66
slow_cold   3     2489.23         2502.64         0.54       32.87       39.45
slow_hot    3     2465.79         2458.01         0.32       25.49       36.08
fast_hot    10    2474.99         2483.38         0.34       41.27       33.82
==========  ====  ==============  ==============  =========  ==========  ==========

The largest step at slow_cold, 39.45 MHz between codes 1 and 2, is within
0.55 MHz of the specification's 40 MHz. It lies far from the band, where
the transistor band bench measures 37.2 MHz at the bracketing codes.

The first CI run of the model benches, on commit 1098f26, gave 3.7 to
11.6% and a model band margin of -74 to -278 MHz, because an include
moved out of benches/pins.inc had taken the bank's code word with it. The
model ran at code 0 whatever the code, and ngspice reported the failed
alter without stopping. The model runs now include benches/codes.inc
themselves and fail on any ngspice error line.

16. Bias settling after ready
-----------------------------

Each step below was run on a scratch deck of the macro alone (listen, code
8, DR 8, enable at 10 ns, 560 ns, no kick) through ``signoff sim`` on the
circuit of the step, with lasquen_gm and lasquen_bank extracted and the
other blocks schematic. The figures are the drift measurement of the
start-up benches (lasquen.measure.drift): the change of tank common mode,
frequency and swing from 150 to 200 ns to 500 to 550 ns after the enable
edge. The same deck run for 2 us on the circuit of b1a3d32 gave the
reference case: at tt, 1.80 V the common mode fell by 21.7 mV from the
first window to the second and by a further 31.7 mV by 1.9 us, the
frequency rose by 2.8 MHz in all, and vgp crept from 530 to 677 mV.

The steps are listed below with the common-mode drift in mV at tt,
1.80 V, fast_hot, 1.62 V and slow_cold, 1.62 V (a dash where the point was
not run).

====  ==========================================================  ======  =======  =========
step  change                                                       tt      fast_hot slow_cold
====  ==========================================================  ======  =======  =========
1     gate lines parked on ctap, boost diodes at the replica's      13.75   17.44    --
      density
2     boost sinks switched at the gate instead of the source        12.17   16.69    --
3     settle pulse doubled to about 28 ns                           9.86    14.21    --
4     mirror-line boost removed                                     2.51    9.98     --
5     mirror boost on a pulse of its own, 15 ns                     8.16    13.52    --
6     gate-line boost of 32 replica copies (wide devices)           1.13    8.30     62.68
7     boosted mirror units drained through their switches           2.11    --       64.42
8     32 exact copies written with mult only, mirror pulse 8 ns     16.01   19.04    55.44
9     the copies with m as well as mult                             3.88    9.75     66.23
10    gate lines parked at the rails again                          8.37    15.12    7.01
11    settle pulse 300 k (about 35 ns at tt)                        --      7.01     14.07
12    stronger gate switches of the boost sinks, settle 200 k       8.63    15.15    4.97
13    the same with settle 300 k (the circuit kept)                 4.87    6.97     3.58
====  ==========================================================  ======  =======  =========

Step 8 showed that the kit's mult parameter scales only the mismatch draw,
so the copies carried one replica's current until m was added. Steps 6 to
9 failed at slow_cold because vgp, parked on ctap 0.4 V above its running
level, starved the pmos reference unit through its cascode on vgp, and the
pmos mirror ran 165 mV low for the whole pulse. An operating point with the
pulses held high (steps 9 to 13) showed the boosted gate-line levels within
2 and 6 mV of the running levels, against 38 and 70 mV for the boost of
wider diodes. At step 13 slow_hot, 1.62 V gave 4.44 mV, and the swing and
frequency drifts stayed under 0.4% and 0.5 MHz at every point run.

The drift grows with the distance of the settled common mode from half the
supply, because the settle divider holds the tank at half the supply until
the release. At DR 8 on step 13, transmit at fast_hot, 1.98 V, whose
settled common mode lies 57 mV above half the supply, gave 13.4 mV, and
listen at DR 13, 100 mV below, gave 20.2 mV. The start-up benches run at
the trimmed DR of the code table, where the rows are judged.

Two runs of 2 us on commit 70f3643 (the same deck, listen, at the code
table's code and DR) show what is left. At tt, 1.80 V (code 8, DR 6) the
tank common mode read 899.3, 895.3, 892.6 and 891.6 mV over 150 to 200 ns,
500 to 550 ns, 1.10 to 1.19 us and 1.90 to 1.985 us after the enable edge,
the frequency 2455.7, 2455.9, 2456.0 and 2456.1 MHz and the swing 690.8,
691.9, 692.4 and 692.7 mV pp. At fast_hot, 1.62 V (code 12, DR 11) the
same windows gave 812.8, 800.2, 793.7 and 791.9 mV, 2452.9, 2453.6, 2454.0
and 2454.1 MHz, and 704.5, 707.7, 709.1 and 709.4 mV pp. vgn rose by 16 mV
at tt and 43 mV at fast_hot between 160 ns and 1.1 us: this is the
slow shift of doc/notes/settle-drift-at-large-swing.rst. On b1a3d32 the
common mode had moved by 53 mV at tt over the same span (DR 8, run here),
and the review of that commit measured 58.5 mV at fast_hot, 1.62 V.

17. Loop gain at the running code, design step
----------------------------------------------

At the in-band operating codes the opened loop has less gain than at the
codes of the old small-signal search. On the circuit after section 16, the
opened loop at fast_hot, 1.62 V, code 11 (a scratch deck of
benches/openloop.spice at a set code and DR, through ``signoff sim``)
gave 1.490 in listen at DR 8 and 1.463 at DR 13, against the
specification's 1.5, and 2.020 in transmit at DR 8. Gain follows the
reference as about iref^0.93: every current 5% higher gave 1.559 and 2.102.
The supply current at tt, 1.80 V was 4.43 mA in listen and 7.85 mA in
transmit, against 4.5 and 8.0 mA, so the current had to come from the bias.

The listen cascode replicas, 0.25 mA at 1/10 of the legs, were halved to
1/20 (replica resistors twice as long, devices half as wide), and the nmos
reference diode made 7.5% narrower, so every tail carries 7.5% more than
the iref law. The bias's own sinks of cascode current and the buffer's
tail were made 7.5% narrower to keep their currents. Halving the replicas
moved the listen common mode at DR 8 from 892 to 658 mV at tt (operating
point), mostly through vcasp, which rose by 43 mV; the pmos cascode
replica's current sink was made 10% wider and the nmos one 10% narrower to
bring it back to 834 mV.

The figures of the opened loop at code 11 (fast_hot, 1.62 V) and code 4
(slow corners, 1.62 V) after the step are listed below.

==================================  ========  ========
point                               before    after
==================================  ========  ========
fast_hot, listen, DR 8              1.490     1.547
fast_hot, listen, DR 12             --        1.527
fast_hot, listen, DR 13             1.463     --
fast_hot, transmit, DR 8            2.020     2.101
fast_hot, transmit, DR 14           --        2.077
slow_cold, listen, DR 8             --        1.557
slow_hot, listen, DR 8              --        1.661
==================================  ========  ========

The operating-point supply current at tt, 1.80 V in listen went from 4.343
to 4.382 mA. The step meets the specification's 1.5 and 2.0 with 2 to 4%
to spare at these points, short of the 5% aimed at (1.58 and 2.1). A
first form that raised the pairs by 6% without halving the replicas gave
1.548 and 2.097 at the same points but drew 4.53 mA in listen at the
operating point, over the budget.

18. Operating and DR codes
--------------------------

Every bench takes its bank code and DR code from benches/codes_table.txt,
which ``make codes`` writes. The operating code is searched at the table's
DR with transients that walk from the table's code until two codes bracket
the band centre, measured 150 to 200 ns after the enable edge; the trim then
searches DR at that code by operating point and confirms it with a transient
in the same window; a second opcode run at the new DR checks the table. The
first form of the search, on the circuit of b1a3d32 (branch codes), picked
DR inside the bias creep of section 16, and every point failed its settling
check; its figures are kept in that branch's record and not used.

The table on commit 7c4630b (after sections 16 and 17 and the bank of
section 19), from ``make codes`` with ``-j 8``, is listed below with the
running frequency of the chosen code, its distance from 2441.75 MHz, the
trim's common-mode error and the common mode's movement between the halves
of the trim window (transmit and listen, the worse printed). The check run
agreed with the table at all nine points.

==========  ======  ====  ======  ======  =========  ======  =========  ========
corner      vdd V   code  DR tx   DR lst  f (MHz)    error   cm error   cm drift
                                                     (MHz)   (mV)       (mV)
==========  ======  ====  ======  ======  =========  ======  =========  ========
tt          1.62    8     6       6       2436.7     5.04    2.88       1.07
tt          1.80    8     6       6       2443.3     1.54    9.47       1.17
tt          1.98    8     6       6       2449.8     8.10    4.97       1.26
slow_cold   1.62    4     0       1       2453.6     11.81   11.49      4.29
slow_cold   1.98    5     1       0       2435.5     6.21    12.41      1.05
slow_hot    1.62    3     4       6       2455.8     14.03   7.90       0.44
slow_hot    1.98    4     10      8       2451.8     10.10   23.92      0.59
fast_hot    1.62    12    12      11      2432.7     9.02    2.93       2.35
fast_hot    1.98    12    12      11      2450.1     8.30    2.13       2.18
==========  ======  ====  ======  ======  =========  ======  =========  ========

All figures are transistor runs with the transconductor and bank extracted
and the bias, centre tap and buffer schematic. The transmit trim at
slow_cold, 1.62 V takes DR 0, the end of the range, and the transmit common
mode still moves by 1 to 4 mV in 25 ns at several points, which the
settle_cm_tx rows judge over the longer span.

19. Bank code step
------------------

Every figure below is from ``signoff sim`` on branch ``bank``, transmit, DR 8,
with lasquen_bank and lasquen_gm extracted (Magic, capacitance only, fingers
merged by ``make extracted``) and lasquen_bias, lasquen_ctap and lasquen_buf
at schematic level. The code_step bench (benches/code_step.sp) enables the
macro at 10 ns and steps the code word 8, 6, 8, 7, 8 at 200, 350, 500 and
650 ns, to 800 ns. The post script prints for each step the frequency
excursion outside the span of the two codes' steady frequencies and the
time from the code edge until the per-cycle frequency stays within 2 MHz of
the new steady value. The rows are code_step_excursion (at most 10 MHz) and
code_step_settle (at most 125 ns).

Before the change
~~~~~~~~~~~~~~~~~

The bank of b1a3d32 (switch nodes returned to the inverted code, one w=1/2
inverter and driver per bit), with the bench and post script added to the
worktree uncommitted: ``signoff sim signoff/lasquen.toml code_step --corner
tt -j 1``, run folder build/cs_base. Excursion 175.65 MHz for 8 to 6,
180.24 for 6 to 8, 201.03 for 8 to 7, 203.51 for 7 to 8; settle 74.77,
67.92, 72.14 and 68.41 ns. Worst point: 203.51 MHz and 74.77 ns at tt.

Loop gain of b1a3d32 in a scratch copy (/tmp/bank_before, ``make
extracted``), ``signoff sim signoff/lasquen.toml loopgain_tx --corner tt
--at vdd=1.8 -j 1`` and loopgain_listen: operating code 6, 2.29629 in
transmit (f0 2.45284 GHz, tank parallel resistance 301.8 Ohm) and 1.67479
in listen. bank_step at tt from lasquen_bank.toml on the same copy: 695.2 fF
at code 0, 910.9 fF at code 6, 1215.8 fF at code 15.

Attempt 1, commit 7360333
~~~~~~~~~~~~~~~~~~~~~~~~~

Switch nodes returned to vss in both states, inverter and driver of each bit
sized in proportion to its units (2 um fingers, one per unit in the
inverter devices, two in the driver devices), fixed capacitor unchanged
(w=l=14.9). code_step at tt, run folder build/cs_a1_tt: excursion 6.96,
13.55, 22.33 and 22.63 MHz, settle 47.63, 34.57, 42.47 and 36.03 ns, worst
22.63 MHz and 47.63 ns. At slow_cold (build/cs_a1_sc): 0.13, 8.16, 0.12 and
27.41 MHz, settle 42.28, 30.17, 39.31 and 32.52 ns, worst 27.41 MHz (7 to 8)
and 42.28 ns. Loop gain at tt: 2.28236 in transmit and 1.66358 in listen,
operating code 6, f0 2.43905 GHz, parallel resistance 299.5 Ohm. The off
units at vss carry about 2.2 fF more each (bank_step at tt: 728.5 fF at code
0, 930.0 fF at code 6), so code 6 ran 13.8 MHz lower, and the 0.6% loss of
loop gain matches the coil's parallel resistance at the lower frequency.

Attempt 1 with the fixed capacitor resized, commit f2d8d9b
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fixed capacitor was made 19 fF smaller (w=l=14.58) to hold code 6 at its
former frequency. ``signoff run signoff/lasquen_bank.toml`` passed: DRC
clean (Magic and KLayout), LVS matched, bank_code_step 37.63 fF at tt, 42.99
at slow_hot and 32.04 at fast_hot (at most 59).

code_step, worst point of each corner:

============  ==========================  ==========================  ==========
corner        excursion, MHz, 8-6, 6-8,   settle, ns, same order      run folder
              8-7, 7-8
============  ==========================  ==========================  ==========
tt            9.93, 15.89, 27.28, 9.67    48.29, 35.22, 43.00, 36.50  cs_f_tt
slow_cold     0.13, 4.62, 0.12, 4.78      43.01, 31.31, 40.30, 33.47  cs_f_sc
slow_hot      3.03, 8.39, 3.58, 16.48     49.81, 33.57, 41.36, 34.18  cs_f_sh
fast_hot      9.21, 45.74, 10.81, 19.95   62.48, 44.44, 48.01, 40.31  cs_f_fh
============  ==========================  ==========================  ==========

Loop gain at tt, 1.80 V: the search now picks code 7 (opened-loop f0 of
code 7 2.43187 GHz lies 9.9 MHz from the band centre, code 6 12.2 MHz), and
gives 2.26980 in transmit and 1.65340 in listen there. With the code held at
6 (a copy of the run folder's run.sp with ``set opcode = 6`` after the
search, build/lg6_f_tx and build/lg6_f_listen, plain ngspice on the deck
that signoff wrote) the gain is 2.29555 in transmit (f0 2.45398 GHz, parallel
resistance 302.4 Ohm) and 1.67280 in listen, against 2.29629 and 1.67479
before.

Worst points: excursion 45.74 MHz at fast_hot (6 to 8), settle 62.48 ns at
fast_hot (8 to 6). code_step_settle is met at every corner and
code_step_excursion only at slow_cold. Between attempt 1 and its resized
form the tt figures moved from 22.63 to 27.28 MHz and the slow_cold ones
from 27.41 to 4.78 MHz with no change to the switching, so the one-cycle
spike depends on where the edge falls in the tank's cycle, and one run per
corner samples it once.

Power-down current, ``signoff sim signoff/lasquen.toml powerdown --corner
fast_hot -j 1`` (85 C, code 8): 2.4773 uA on b1a3d32 (/tmp/bank_before)
and 2.5057 uA on f2d8d9b (build/pd_f). The larger drivers add 28 nA. The
stretch row (1 uA) was missed before and is still missed.

Attempt 2, scratch copy /tmp/bank_a2 (not committed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit f2d8d9b with the driver pfets drawn with 1.2 um fingers instead of
2 um (0.6 of the pull-up), so the rising gate passes the switch threshold
later; the layout script took the finger height as a parameter, and DRC and
LVS passed after the via1 pads were widened to 0.33 um. code_step at tt
(/tmp/bank_a2/build/cs_a2_tt): excursion 0.13, 21.53, 8.21 and 9.20 MHz,
settle 47.89, 34.80, 43.40 and 36.49 ns. The one-cycle spike at the edge
fell (8 to 7 from 27.28 to 8.21 MHz), but the second cycle of 6 to 8 sat
21.5 MHz below the span, against 15.9 MHz for f2d8d9b. Worst point: 21.53
MHz at tt. The change was not carried into the branch, because one run per
corner cannot separate a 5 MHz gain from the phase dependence above and
there was no time for its other corners.

Exploratory scratch decks
~~~~~~~~~~~~~~~~~~~~~~~~~

Decks of the bank alone (tank pins driven by a 2.44 GHz sine of 0.27 V, per
cycle demodulation of the bank current, ngspice with the kit's corner
files, under build/scratch, not kept in the branch) compared a fast
pull-down of the turning-on switch nodes with the off nodes kept at vdd, a
source-follower pull-up for the off nodes, a delayed pull-down, and the
form chosen. They located the causes described in
doc/notes/bank-code-step.rst, but their figures did not track the
oscillator bench closely enough to tune sizes with.

Other runs
~~~~~~~~~~

The band bench, ``signoff sim signoff/lasquen.toml band --corner CORNER -j 1``
on f2d8d9b (run folders build/band_f_*), both supply points of each corner.
The band and band_step rows are met everywhere. Worst band margin 24.86 MHz
(slow_cold, 1.98 V), largest step 34.65 MHz (slow_cold, 1.62 V).

==========  =============================  =============================
corner      margin, MHz (1.62 V, 1.98 V)   step, MHz (1.62 V, 1.98 V)
==========  =============================  =============================
tt          25.27, 37.41                   25.25, 26.80
slow_cold   32.63, 24.86                   34.65, 34.57
slow_hot    26.71, 40.01                   31.97, 32.98
fast_hot    40.23, 40.64                   22.86, 20.42
==========  =============================  =============================

The operating codes found by these runs are 6 and 7 at tt (1.62 and 1.98 V),
3 at both slow corners and 10 and 11 at fast_hot.

``signoff run signoff/lasquen_bank.toml`` on f2d8d9b: PASS (lvs, pex, drc,
spec). The planted fault patch tests/faults/bank_msb_four_units.patch was
regenerated for the new files and checked with ``git apply --check`` on an
export of the branch; the fault itself (its build and the model row) was
not run. ``build/venv/bin/python3 -m pytest -q`` on the final tree: 266 passed.

Commits 8f137f8 (layout names) and ca4ea08 (a schematic comment) came after
these runs and change no geometry or netlist; ``signoff run
signoff/lasquen_bank.toml --only drc,lvs`` passed again on 8f137f8 and
``build/venv/bin/python3 -m pytest -q`` gave 266 passed there.

Attempt 3, scratch copy of main at 361a6ad (not committed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driver pfets at half their width (1 um fingers), in the schematic and
in the merged extraction of a scratch copy, so the rising gate passes the
switch threshold later still; the layout was not redrawn. code_step at DR 8
(build/cs3_*): worst excursion 38.96 MHz at tt (7 to 8), 33.20 at fast_hot
and 41.88 at slow_hot; settle 44.8, 45.0 and 37.1 ns. The excursion grew
against attempt 1, so the slower rising edge does not serve, and the
turning-off edge would have to be made faster instead. code_step_excursion
stands in signoff/pending with the figures of attempt 1, its best.

20. Control logic, ready on a code change, cold flow corner and output loads
----------------------------------------------------------------------------

Every run below was made on commit 908d8e3 of branch logic, after ``make
extracted model rtl``, one bench at a time through signoff. The logic and
startup_ctrl benches simulate lasquen_gm and lasquen_bank from their
extracted layouts and lasquen_bias, lasquen_ctap and lasquen_buf from their
schematics. lasquen_ctrl runs as RTL in Icarus.

``build/venv/bin/python3 -m pytest -q`` gave 279 passed in 16 s. The test
tests/test_logic_cosim.py compiles the d_cosim image into a temporary
folder named LogicBench/Sequence, runs the logic bench's requests, bridges
and lasquen_ctrl there in ngspice, and finds en rising at 78.1 ns and ready
at 359.4 ns. Its second test writes the absolute image path into the same
deck and sees Icarus report the folded name. Both take 0.3 s.

``signoff sim signoff/lasquen.toml logic --corner tt -j 1`` gave
logic.failures 0 and logic.unknown_outputs 0 in 62 s of wall time, of which
12.5 s is the 1.36 us sequence transient. The reset test made 18 checks (5
in the first reset, 10 after release, 3 in a second reset asserted 7.8 ns
after an edge) with no unknown or wrong bit. In the sequence the pins
changed at 46.9, 78.2, 140.7, 171.9, 234.4, 515.7, 765.7, 1000.1, 1046.9 and
1296.9 ns, and ready rose at 359.4, 640.7, 890.7 and 1171.9 ns, four clocks
after the changes at 234.4 (tx, inside the count after en returned),
515.7 (code 5 to 11 while enabled), 765.7 (tx) and 1046.9 ns (release of
the mid-run reset). ready fell at 515.7, 765.7, 1000.1 and 1296.9 ns.

The phases of that run compare with the model alone as listed below.

===================  ======================  ===========  ========  ================
stretch, ns          state                   MHz          mV pp     model alone
===================  ======================  ===========  ========  ================
20.0 to 78.1         reset, en low           quiet        0.00 uV
140.6 to 171.9       en dropped for a clock  quiet        4.3 uV
234.4 to 515.6       listen, code 5          2541.1       727       2541.1 MHz, 730
515.6 to 765.6       listen, code 11         2382.8       623       2382.8 MHz, 626
765.6 to 1000.0      transmit, code 11       2366.9       1032      2366.9 MHz, 1036
1000.0 to 1046.9     reset between edges     quiet        3.4 uV
1046.9 to 1296.9     transmit, code 11       2366.9       1032      2366.9 MHz, 1036
1296.9 to 1359.4     power-down              quiet        3.4 uV
===================  ======================  ===========  ========  ================

The quiet swings are taken from 15 ns after each stretch starts, against a
limit of 10 mV pp.

Scratch copies were run with the same command. tests/faults/ready_early.patch
applied cleanly to an export of commit 908d8e3 (``git apply --check``, then
``patch -p1``), and the bench gave logic.failures 8: ready three clocks after
each of the four changes that should give a rise, and no rise four clocks
after them. A copy with ``en <= en_req | en`` gave 5 failures (en high at
166.9 and 1354.4 ns, the tank at 1173 and 1036 mV pp with en low, and ready
missing after en's first rise). A copy with the count restarted only by en
and tx, as before this work, and with code reset to 7 gave 6 failures
(ready high over the code change at 515.68 ns, and the code pins off the
reset value during the mid-run reset) and logic.unknown_outputs 32. Every
scratch folder was under /tmp/Scratch, whose name holds a capital, and
every bench there reached its checks. Icarus alone on the reset test, with
dr_tx reset to 9, code to 7, dr_listen to 0 or ready to 1, counted 8, 32,
8 and 8.

``signoff sim signoff/lasquen.toml flow --corner tt -j 1`` took 55 s and
gave the figures below, from the routed block with the flow's OpenRCX
parasitics, the SDC's 5% derate and the output loads of flow/pin_loads.py
(en 55.6 fF, tx 29.2 fF, code 24.9 fF, dr0 to dr3 25.3 to 62.5 fF, ready
29.3 fF). The slow figures are the worse of the two ss views.

==========================  ============  ===========
view (sky130_fd_sc_hd__)    setup, ns     hold, ns
==========================  ============  ===========
ss_100C_1v60                15.3618       0.4727
ss_n40C_1v60                15.1944       0.3452
ff_n40C_1v95                17.4629       0.1971
==========================  ============  ===========

route_violations was 0. flow.setup_slack_slow_ns is 15.1944 and
flow.hold_slack_slow_ns 0.3452, both from the cold view.

``signoff sim signoff/lasquen.toml startup_ctrl --corner tt -j 1`` at the
corner's 1.80 V, with the d_cosim image rebuilt by ``make rtl`` from the
new RTL, gave t90 16.403 ns, operating code 6, 2.4856 GHz, 1096.1 mV swing,
en on the 135.07 ns edge, ready at 260.05 ns and a ready margin of
108.58 ns, with tx_ok, code_ok and dr_ok all 1. The bench took 66 s.

A full ``signoff run`` was not made, and neither was the fault check of
signoff itself.
