Lasquen design review
=====================

The faults found in the plan before design work are listed below as R1 to
R11, with the fix that was built and the test or run that now covers each.
Cases C1 and C2 came from a second reading of the plan and the
specification; each was checked here by the simulation named in its row.
Figures are from the schematic (transistor level, kit models, estimated
wire loads) and name the run that made them; records are in runs.rst.
Figures without a named run are from the sign-off run ``signoff run
signoff/lasquen.toml -j 6`` on commit 20b0532, whose worst figure at each
corner README.md lists.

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
       tail headroom raised and listen tails at 1.5 mA. The rows are still
       missed: see runs.rst, loop gain attempts.
     - loopgain_tx and loopgain_listen at every corner. slow_hot: tx
       |Gm| 5.96 mS at -21.8 degrees, gain 1.71; listen 4.68 mS at -22.8
       degrees, gain 1.39 (runs.rst, section 1). Pending.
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
       coil as the settle pulse falls, when the loop gets its gain. An
       offset held at the gates, the first fix, fell to 0.12 mV while the
       settle pulse shorted the gate resistors (notes/startup-kick.rst).
       vntol 1 nV, abstol 10 fA.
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
