Lasquen design review
=====================

The faults found in the plan before design work are listed below as R1 to
R11, with the fix that was built and the test or run that now covers each.
Cases C1 and C2 came from a second reading of the plan and the
specification; each was checked here by the simulation named in its row.
Figures in this first table are from the schematic of the time
(transistor level, kit models, estimated wire loads) and name the run that
made them; records are in runs.rst. Figures without a named run are from
the sign-off run ``signoff run signoff/lasquen.toml -j 6`` on commit
20b0532. README.md lists the present worst figure of every row.

The findings and their status are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, measured figure
   * - R1
     - Fold-node lag and opened tx legs leave listen loop gain at 0.9 to 1.3
       at slow_hot, 1.62 V.
     - blocks loop_gain_listen
     - Two slices of equal current density, each with its own fold nodes.
       Legs at 0.4 V instead of 0.3 V, which raised alpha by about 6%;
       tail headroom raised. The second design step (F2) meets both rows at
       every corner and supply on the drawn transconductor.
     - loopgain_tx and loopgain_listen at every corner and supply. Worst
       on the extracted transconductor and bank: 2.05 transmit and 1.505
       listen at fast_hot, 1.62 V (README.md).
   * - R2
     - Tank loading by gate bias resistors and cascode outputs was left out
       of the 300 ohm budget.
     - blocks loop_gain_listen
     - Every loss is in the opened-loop fixture. Gate resistors are 40 k and
       shorted by the settle pulse.
     - loopgain benches print rp_ohm: 299 ohm at tt, 310 at slow_hot
       (transmit). Breakdown at the operating code in runs.rst, section 2.
   * - R3
     - A kick placed on the tank decays before the loop has gain, so t90
       depends on the solver.
     - breaks start-up verification
     - The bench steps the tank's differential by 1 mV in series with the
       coil at the onset of growth, when the loop has its gain. An
       offset held at the gates, the first fix, fell to 0.12 mV while the
       settle pulse shorted the gate resistors (notes/startup-kick.rst).
       vntol 1 nV, abstol 1 pA (notes/transient-abstol.rst).
     - startup benches; fine=1 reruns with half the step and reltol/10,
       and t90 from 0.1 and 10 mV, in notes/startup-kick.rst.
   * - R4
     - With the divider open in power-down the tank common mode jumps at
       enable and cuts off the pmos pair.
     - blocks startup_listen
     - lasquen_ctap keeps ctap at half the supply with two long pfet diodes
       (64 nA at ff, 85 C). Gate lines are parked in their diodes' strong
       direction.
     - startup_listen at every corner (worst t90 94.8 ns, fast_hot,
       1.62 V); powerdown (0.29 uA at tt, 85 C).
   * - R5
     - The mirror gate lines take about 35 ns to charge from 50 uA.
     - costs start-up margin
     - Settle pulse boosts each mirror and gate line with four more diode
       units and four times the current. Pmos unit shortened to l=0.25.
     - startup benches; doc/notes/bias-settling.rst. t90 25.9 ns
       (transmit) and 34.3 ns (listen) at tt, 1.80 V, from ``signoff sim
       signoff/lasquen.toml startup_tx --corner tt`` and startup_listen.
   * - R6
     - A buffer budget of 1.1 mA cannot drive 2 x 50 fF at 2.44 GHz and
       listen overruns 4.5 mA.
     - blocks supply_current_listen
     - Buffer budgeted at 1.4 mA, runs in transmit only, outputs held low
       otherwise.
     - startup benches at tt: 7.07 mA transmit and 4.45 mA listen.
   * - R7
     - A self-biased inverter first stage sits below threshold at
       slow_cold, 1.62 V.
     - blocks function_tx
     - Current-biased nfet pair with res_high_po loads and a tail from the
       nmos mirror, AC coupled and biased at 0.62 vdd, then AC-coupled
       self-biased inverters.
     - function_tx at every corner: 104.3% of vdd at slow_cold, 1.62 V;
       worst 103.8% at fast_hot, 1.98 V.
   * - R8
     - One DR code trimmed in one range leaves the other range's common mode
       untrimmed.
     - blocks tank_cm_mismatch
     - DR segments sit on the listen R2 legs, which carry current in both
       ranges. The trim bench searches both ranges and reports the worse.
     - trim bench, tank_cm and tank_cm_mismatch (figures under C1).
   * - R9
     - The capacitance table was inconsistent and the fold lag pulls the
       frequency down, so code 0 misses the band at slow corners.
     - blocks band
     - Fixed capacitor sized from transistor runs (1.0 pF differential).
       Operating code 8 at tt, 3 at the slow corners, 13 at fast_hot.
     - band and band_step; band_model rows wait for the model.
   * - R10
     - Slow-corner budgets used nominal resistors.
     - costs margin
     - Corners run with res and cap high or low as locked.
     - swing, start-up and tank_cm rows at slow_hot: transmit swing
       853 mV, listen t90 45.1 ns, tank_cm 8.8 mV.
   * - R11
     - The start-up table summed to 65 ns.
     - costs margin
     - Superseded by measured t90.
     - startup rows: worst t90 41.8 ns transmit, 94.8 ns listen.
   * - C1
     - The tank common mode judged at rest misses the shift in oscillation,
       where the nmos and pmos cascodes enter triode differently.
     - blocks tank_cm
     - The trim bench picks a code by operating point, adds the shift that a
       transient shows in steady oscillation, picks again and confirms by
       transient.
     - trim bench, cm in oscillation: tank_cm 12.2 mV worst (slow_cold),
       tank_cm_mismatch 16.2 mV worst sample, sign-off run on 20b0532.
   * - C2
     - Start-up is only shown after a long power-down; the keeper needs tens
       of microseconds to charge the centre-tap bypass.
     - blocks startup rows after a supply ramp
     - The settle pulse drives ctap from 260 ohm for about 15 ns.
     - startup_supply and startup_reenable benches, rows
       startup_after_supply (worst 30.5 ns) and startup_reenable (worst
       31.6 ns), both at fast_hot, sign-off run on 20b0532.

Review of the first circuit
---------------------------

The whole oscillator, once it worked at typical, was reviewed against the
specification in the same way. The findings F1 to F12 are given in the
following table, with F13 and F14, which were found while the control logic
and the model were built. The control logic's sequences (enable, both
changes of range, a change of code, power-down and reset) were worked
through in its benches and not in a separate review. Figures name their
run; section numbers refer to runs.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, measured figure
   * - F1
     - The loop-gain, band and common-mode rows were judged only at each
       corner's own supply, and loop gain is lowest at fast_hot and 1.62 V.
     - hides a miss
     - The locked limits now hold loop_gain_tx, loop_gain_listen, band,
       band_step and tank_cm at 1.62 and 1.98 V at every corner.
     - Every CI run; the worst loop gain is at fast_hot, 1.62 V (runs.rst,
       section 5).
   * - F2
     - Loop gain was short by design (transmit 1.40 and listen 1.14 at
       fast_hot, 1.62 V) while 0.93 mA of the transmit budget was unused.
     - blocks loop_gain_tx, loop_gain_listen
     - A PTAT reference, larger coupling caps, a tx slice sized to the
       budget, wider pairs and nmos cascodes, and a smaller fixed capacitor
       to re-centre the band. Five attempts are recorded.
     - loopgain benches at every corner and supply: worst 2.18 transmit and
       1.59 listen at fast_hot, 1.62 V, schematic with the bank extracted
       (runs.rst, section 5).
   * - F3
     - The 1 mV held at the pair gates fell to 0.12 mV (nmos) and 0.017 mV
       (pmos) while settle shorted the gate resistors.
     - breaks start-up verification
     - Series sources in the coil path step the tank's differential by
       1 mV at the onset of growth, found by stopping the transient where
       the tank first exceeds 0.3 mV (benches/macro.inc). A step at
       settle release, the first form, came after the drawn core had
       already grown to 30 mV (tt) during settle.
     - startup benches print kick_ns; t90 from 0.1, 1 and 10 mV in
       notes/startup-kick.rst, section 6.
   * - F4
     - An envelope 80% fast and 20% rising with a 120 ns time constant gave
       t90 26.6 ns on a 160 ns run, against 83 ns.
     - hides a miss
     - t90 fails when the envelope drifts by more than 1% across its final
       window (lasquen/measure.py).
     - tests/test_measure.py, the creep case and its neighbours.
   * - F5
     - Start-up benches kept every node and the opened-loop copy, 1.7 to
       2.8 GB per ngspice run, and CI was killed for memory.
     - breaks CI
     - Every bench saves only the vectors it measures; the code search runs
       in a circuit of its own that is removed before the transient. The
       extracted blocks are simulated with each device's fingers merged
       into one device with m, which gives the single fingers' figures.
     - CI of commit c1e87f2: 12.3 minutes, largest run of lasquen.toml
       305 MB, start-up runs about 230 MB; lasquen_gm.toml's per-finger
       loopgain_listen 1.21 GB (notes/transient-memory.rst, README.md).
   * - F6
     - ``make sim`` ran three supplies and failed with one; its plot had no
       marks.
     - costs review time
     - ``make sim`` runs tt at 1.80 V alone; the plot marks the enable
       edge, the 90% level and t90, with a zoom on the outputs.
     - tests/test_plot.py; doc/plots/startup_tx_tt.png.
   * - F7
     - The trim window (60 to 90 ns) lay inside the listen start-up at
       fast_hot, 1.62 V, where t90 reached 95 ns.
     - hides a miss
     - The window is 150 to 200 ns after the enable edge (160 to 210 ns of
       the run), and the run fails when the envelope moves by more than 1%
       or the common mode by more than 5 mV between the window's halves.
     - trim bench at every corner and supply.
   * - F8
     - The results table said nothing of missing points and had no typical
       1.80 V figures.
     - hides a miss
     - ``make results`` fails plainly without a run and lists every missing
       point; ``make typical`` adds the 1.80 V column.
     - tests/test_results.py.
   * - F9
     - The coil has no temperature coefficient, so the hot figures assume a
       coil at 27 C.
     - hides a risk
     - None in the circuit. One sensitivity run is recorded and the
       datasheet states the assumption.
     - runs.rst, section 9: listen loop gain 1.40 at fast_hot, 1.62 V with
       3.3e-3 per K on the windings.
   * - F10
     - The tails delivered less than their comments said (pmos listen tail
       1.20 of 1.5 mA), because their drains sit at 0.32 to 0.36 V and the
       diodes at 0.8 to 1.1 V.
     - costs margin
     - The pmos reference unit runs at the tails' drain voltage under a
       pair-finger stack; comments give the measured currents.
     - loopgain op at tt: pmos tails at 49.4 uA a unit against 48.7 uA in
       the reference (runs.rst, section 5).
   * - F11
     - The systematic common-mode current used up the DR range at
       slow_cold (code 0 on the nominal circuit), and one sample in ten
       needed code 2 at tt.
     - blocks tank_cm_mismatch at the range's end
     - Both ranges are centred at DR code 8 (nominal -97 to +89 mV over the
       corners). Four sigma of mismatch is not covered; a fifth DR bit or a
       common-mode loop would be needed. Pending.
     - trim bench and ``make mismatch``; runs.rst, sections 8 and 10.
   * - F12
     - Both buffer outputs sit high after the enable edge, before the tank
       has started.
     - misleads the user
     - None in the circuit. The datasheet says the outputs are valid once
       the tank has started.
     - startup_tx at tt, 1.80 V: both outputs high from 10.1 to about
       21 ns, toggling from about 23 ns (datasheet, section 4).
   * - F13
     - lasquen_ctrl leaves reset at code 8 and loads the code request on
       every edge, so a code on the same edge as en reaches the bank while
       the oscillator starts. A bit that turns off lifts its switch nodes
       through a 25 ns time constant, and t90 doubled.
     - costs margin
     - None in the logic. The datasheet asks the tag to set the code four
       clocks before en, and startup_ctrl does so.
     - startup_ctrl on the first form: 33.18 ns at tt and 40.17 ns at
       slow_hot against 16.52 and 21.84 ns in startup_tx; with the code
       first, 16.40 and 21.76 ns (runs.rst, section 14;
       doc/notes/code-with-enable.rst).
   * - F14
     - A model whose excess phase is fitted to the transconductor's
       small-signal phase alone ran 1.48% low in frequency at tt, because
       the block's capacitance falls by about 200 fF as the swing grows.
     - blocks model_agreement
     - The five parameters of each range are fitted together to the
       block's admittance at 0 to 0.8 V peak (datasheet, section 8).
     - model bench: 0.31% at tt, 0.32% at slow_hot, 0.34% at fast_hot and
       0.54% at slow_cold in ``signoff sim`` on commit c5cb966.

Review of the built macro
-------------------------

The built macro was reviewed by reading and by runs on copies of main at
b1a3d32. H18 and H19 were found later, when the pushing row first ran at
both supply ends (main at 63e0881) and the mismatch row at every corner
(main at 2b5d2e9), H20 with iref carrying its documented current (main
at 9e73cb6), and H21 in a reading of the datasheet against lasquen_bias
(main at 39558e6). The findings H1 to H6 and H12 to H21 are this table's;
H7 to H11 (gate resistance, MIM overlap in the extraction, floorplan,
mirrored wiring, tail-row dummies) are open and stand in signoff/pending.
Section numbers refer to runs.rst, and the figures of the rows are in
README.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The bias did not settle within ready: the gate lines recharged the
       coupling caps through 40 k with a time constant near 440 ns, and in
       listen at tt the tank common mode moved by 21.7 mV from 150 to
       200 ns to 500 to 550 ns after enable.
     - blocks the part's use after ready
     - Gate-line boost of 32 exact replica copies, boosted mirror units
       drained through their switches, a short mirror pulse and a settle
       pulse of about 35 ns at tt, lines parked at the rails
       (doc/notes/bias-settle-after-ready.rst). Transmit still drifts by 10
       to 19 mV at some points, through a gate shift that grows with the
       swing and relaxes through the 40 k gate resistors; it stands in
       signoff/pending.
     - Rows settle_cm, settle_freq and settle_swing in both ranges at every
       corner and both supplies; 2 us runs at tt and fast_hot, 1.62 V
       (section 16).
   * - H2
     - The trim judged the common mode 70 to 100 ns after enable, inside
       the creep, and picked DR 10 at tt where 8 was right; the record of
       F7 named a window that trim.sp did not use.
     - blocks tank_cm at the part's DR
     - The trim searches by operating point and confirms at the chosen
       code with a transient whose window is 150 to 200 ns after enable,
       failing on an envelope drift over 1% or a common-mode drift over
       5 mV between its halves. F7 now names that window.
     - trim bench, rows tank_cm, tank_cm_typical and tank_cm_mismatch;
       section 18.
   * - H3
     - Loop gain ran at DR 8 while the part runs at its trimmed DR.
     - blocks loop_gain rows at the part's state
     - Every bench reads the code and DR of its corner, supply and range
       from benches/codes_table.txt, written by ``make codes``.
     - loopgain_tx, loopgain_listen; the trim bench fails on a stale table.
   * - H4
     - The operating code came from the small-signal zero-phase frequency,
       32 to 34 MHz below the running one, so the benches ran at or above
       the band's top edge at two corners.
     - blocks every row at the running code
     - The operating code is the one whose running transmit frequency,
       150 to 200 ns after enable, lies nearest 2.44175 GHz
       (doc/notes/opcode-zero-phase-offset.rst).
     - opcode bench, rows operating_code_centre and
       operating_code_typical; it fails on a stale table.
   * - H5
     - Margins thinner than a chip's spread: gain goes about as iref^0.9.
     - costs margin
     - Design step: listen cascode replicas halved and the freed current
       moved into the pairs (section 17). The aim of 5% over each limit
       was not reached at every point; the tolerances are not yet stated.
     - loopgain rows; section 17.
   * - H6
     - Stale reasons in lasquen_bias.spice and lasquen_ctap.spice.
     - misleads the reader
     - The boost, keeper and settle comments were rewritten from the runs
       of section 16; the keeper's comment states its ff, 85 C levels.
     - reading of the two files.
   * - H12
     - A code change while enabled left ready high while the tank left the
       band by up to 174 MHz for 88 ns.
     - blocks code changes while enabled
     - lasquen_ctrl drops ready on a code change; the bank holds its switch
       nodes at vss in both states with drivers scaled per unit, so a step
       settles in 43 to 62 ns. A one-cycle excursion of up to 46 MHz at the
       edge remains after three attempts and stands in signoff/pending.
     - code_step bench, rows code_step_excursion and code_step_settle;
       logic bench; section 19.
   * - H13
     - The logic bench never checked en; a copy whose en never falls passed.
     - blocks logic_bench's coverage
     - en is an expected pin, and the tank must be quiet before en rises
       and after it falls.
     - logic bench; that copy gives 5 failures (section 20).
   * - H14
     - One clean sequence only, and the reset test checked no values.
     - blocks logic_bench's coverage
     - en dropped and raised in the ready count, tx changed in the count,
       reset between edges, code change while enabled; the reset test
       asserts every reset value.
     - logic bench and reset test (section 20).
   * - H15
     - The slow flow corner did not bound the cold end.
     - costs margin
     - The routed block is timed at ss_n40C_1v60 too, and the slow figures
       are the worse of the two.
     - flow rows (section 20).
   * - H16
     - The SDC's output load rested on a bench's 500 Ohm.
     - costs margin
     - Each output's load is the gate capacitance of its macro pin from the
       schematics plus 20 fF of wire (flow/pin_loads.py).
     - flow rows; a unit test fails when the SDC and the schematics part.
   * - H17
     - The logic bench failed from a path with capital letters.
     - blocks use in such a checkout
     - The d_cosim image is compiled into the run folder and named by a
       lower-case file name.
     - tests/test_logic_cosim.py runs from a folder named with capitals.
   * - H18
     - Pushing at slow_hot reached 95 MHz/V with DR trimmed at 1.98 V.
     - blocks pushing
     - nmos and pmos MOS capacitors sized for a common mode trimmed at
       either supply end; fixed MIM 0.13 pF.
     - pushing row at both supply points.
   * - H19
     - The nominal part trimmed to DR 0 at slow_cold, so low mismatch
       samples stayed 80 to 126 mV off.
     - blocks tank_cm_mismatch
     - DR units of 8.9 k with scaled switches; listen replica sink resized.
     - mismatch row at every corner.
   * - H20
     - With iref at its documented 50 uA, tt supply current was 8.063 mA
       (transmit) and 4.556 mA (listen); the benches' 1 MOhm shunt took
       1.6%.
     - blocks supply current
     - Benches carry the law; reference diode widened to 4.728 um.
     - supply_current rows.
   * - H21
     - Datasheet section 4 said every current path is open with en low;
       iref is held at vss and sinks what a running reference delivers.
     - misleads the reader
     - Datasheet sections 2, 4 and 5 say so.
     - reading of lasquen_bias.spice.
