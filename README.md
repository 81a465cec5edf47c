# Lasquen

Lasquen is a 2.45 GHz LC oscillator macro in SKY130 for the transmitter of a
battery-assisted RFID tag. A pin selects a full-swing transmit range or a
low-current listen range. The core is a complementary folded transconductor
whose folding current sources are resistor legs (R1, R2, with trim segments
DR), closed in positive feedback around an external centre-tapped coil, a
fixed MIM capacitor and a four-bit capacitor bank. A differential buffer
delivers the carrier to the modulator driver in transmit. The control block
lasquen_ctrl, in SystemVerilog, sequences the macro's pins on the tag clock
and raises ready four clocks after every change of en, tx or code, once the
oscillation and its bias have settled, and a Verilog-A model
for OpenVAF, fitted from block runs, carries the bank-code sweep. The
transconductor and the bank are drawn in Magic and signed off clean in DRC
and LVS. The other blocks are schematics. doc/datasheet.rst is the
datasheet. Every bench runs the macro as a tag does: at the operating code
and trimmed DR of its corner and supply, read from benches/codes_table.txt
(`make codes`), and from the settled power-down state.

## Block diagram

```
 clk, rst_n, en_req, tx_req, code_req, dr_tx_req, dr_listen_req ──► lasquen_ctrl ──► ready (to the tag)
                                                                        │ en, tx, code[3:0], dr[3:0]
                                                                        ▼
 iref ──► lasquen_bias ──► mirror, cascode and gate lines, settle ──┐
  en, tx ──────┘                                                     ▼
 dr[3:0] ──────────────────────────────────────────►  lasquen_gm  ◄──►  tankp / tankn  ◄──►  coil (external)
                                                    listen + tx slice       ▲    │              │
 code[3:0] ─────────────────────────────────────►  lasquen_bank ────────────┘    │            ctap ◄── lasquen_ctap
                                                                                 ▼
                                                           lasquen_buf (transmit only) ──► outp / outn
```

## Results

The table below is from a sign-off run of commit 3ea9095 on a clean clone
(`.ci/run` with an empty HOME, beside ../shared), whose configuration run
of signoff/lasquen.toml ended with only the pending rows failing, and its
typical column, where that run has no tt point at 1.80 V, from the benches
of `make typical` on the same circuit (``signoff sim ... --corner tt --at
vdd=1.8 -j 4``). It was typed out by `python3 -m lasquen.results table`
from the figures in those runs' folders. In the transistor rows the
transconductor and the bank are their extracted layouts (capacitance only,
fingers merged as in `make extracted`) and the bias, centre-tap and buffer
blocks are schematics. The model rows are the Verilog-A model fitted from
block runs at each corner, the logic rows are lasquen_ctrl in Icarus, and
the flow rows are its routed netlist. Each corner cell is the worst figure
at that corner over its supplies (1.62 and 1.98 V where the row names
them), temperatures and mismatch samples, at the operating code and trimmed
DR of benches/codes_table.txt.

One row of the specification is missed: tank_cm_mismatch at slow_cold. The
table gives that row no figure, because two of its forty runs (slow_cold
samples 1 and 8) failed the trim bench's settling check in transmit: their
common mode still moved 6.6 and 9.8 mV in the 25 ns window, against 5 mV,
as the bias creeps after the settle pulse. At their best DR codes they sat
9.8 and 15.1 mV from half the supply. The forty runs' logs give the worst
common-mode error after trim as 20.0 mV at tt, 15.1 mV at slow_cold,
31.4 mV at slow_hot and 23.1 mV at fast_hot, against 60 mV. Every other row
of the specification is met. The own rows settle_cm_tx, settle_cm_listen
and code_step_excursion are missed at the points named, and the power-down
stretch row at fast_hot. All five stand in signoff/pending with their
reasons.

| row | limit | unit | netlist | typical | from | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.8 |  |  |  | met |
| function_tx | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.2 | 99.68 | 104.3 | 103.4 | met |
| startup_tx | at most 100 | ns | extracted | 43.78 | typical | 46.96 | 63.17 | 58.61 | 48.01 | met |
| startup_listen | at most 100 | ns | extracted | 59.35 | typical | 63.57 | 70.37 | 64.18 | 59.53 | met |
| swing_tx | at least 600 | mV pp diff | extracted | 1107 | typical | 1023 | 795.2 | 1106 | 1138 | met |
| swing_listen | at least 250 | mV pp diff | extracted | 673.2 | typical | 617.5 | 481.8 | 720.5 | 699.4 | met |
| envelope_tx | at most 5 | % | extracted | 0.1139 | typical | 0.1177 | 0.1322 | 0.08807 | 0.1152 | met |
| envelope_listen | at most 5 | % | extracted | 0.07597 | typical | 0.07672 | 0.07535 | 0.1437 | 0.07183 | met |
| loop_gain_tx | at least 2 |  | extracted | 2.301 | sign-off | 2.184 | 2.158 | 2.297 | 2.052 | met |
| loop_gain_listen | at least 1.5 |  | extracted | 1.664 | sign-off | 1.582 | 1.568 | 1.67 | 1.505 | met |
| band | at least 0 | MHz | extracted | 33.72 | typical | 33.24 | 29.31 | 29.85 | 33.61 | met |
| band_step | at most 40 | MHz | extracted | 26.55 | typical | 26.72 | 28.69 | 33.11 | 22.78 | met |
| band_model | at least 0 | MHz | model | 36.64 | sign-off | 36.64 | 32.03 | 39.88 | 38.53 | met |
| band_step_model | at most 40 | MHz | model | 33.5 | sign-off | 33.5 | 39.02 | 34.21 | 28.79 | met |
| tank_cm | at most 60 | mV | extracted | 7.005 | sign-off | 9.257 | 14.13 | 32.91 | 9.998 | met |
| tank_cm_mismatch | at most 60 | mV |  | 7.005 | sign-off |  |  |  |  | no figure |
| pushing | at most 80 | MHz/V | extracted | 8.881 | typical | 8.881 | 38.26 | 48.01 | 16.22 | met |
| supply_current_tx | at most 8 | mA | extracted | 7.939 | sign-off | 7.939 |  |  |  | met |
| supply_current_listen | at most 4.5 | mA | extracted | 4.478 | sign-off | 4.478 |  |  |  | met |
| model_agreement | at most 1 | % | model against extracted | 0.1199 | sign-off | 0.1199 | 0.3435 | 0.4088 | 0.03878 | met |
| phase_noise_tx | at most -110 (stretch) | dBc/Hz | extracted | -116.6 | sign-off | -116.6 | -114.7 | -115 | -117.4 | met |
| powerdown_current | at most 1 (stretch) | uA | extracted |  | none | 0.3776 | 0.04064 | 0.04064 | 3.48 | missed at fast_hot |
| logic_bench | at most 0 |  | RTL and model | 0 | sign-off | 0 |  |  |  | met |
| logic_reset | at most 0 |  | RTL | 0 | sign-off | 0 |  |  |  | met |
| flow_setup_slow | at least 0 | ns | routed netlist | 15.2 | sign-off | 15.2 |  |  |  | met |
| flow_hold_slow | at least 0 | ns | routed netlist | 0.3703 | sign-off | 0.3703 |  |  |  | met |
| flow_setup_fast | at least 0 | ns | routed netlist | 17.49 | sign-off | 17.49 |  |  |  | met |
| flow_hold_fast | at least 0 | ns | routed netlist | 0.2034 | sign-off | 0.2034 |  |  |  | met |
| flow_route | at most 0 |  | routed netlist | 0 | sign-off | 0 |  |  |  | met |
| oscillation_tx | at least 1 |  | extracted | 2.301 | sign-off | 2.301 | 2.158 | 2.297 | 2.298 | met |
| oscillation_listen | at least 1 |  | extracted | 1.664 | sign-off | 1.664 | 1.568 | 1.67 | 1.679 | met |
| operating_code_centre | at most 20 | MHz | extracted | 8.067 | sign-off | 8.538 | 12.46 | 11.86 | 8.217 | met |
| operating_code_typical | at most 20 | MHz | extracted | 8.067 | sign-off | 8.067 |  |  |  | met |
| tank_cm_typical | at most 60 | mV | extracted | 7.005 | sign-off | 7.005 |  |  |  | met |
| startup_after_supply | at most 100 | ns | extracted | 43.5 | sign-off | 43.5 | 63.45 | 58.57 | 38.95 | met |
| startup_reenable | at most 100 | ns | extracted | 44.94 | sign-off | 44.94 | 60.15 | 58.54 | 38.08 | met |
| startup_ctrl_tx | at most 100 | ns | extracted | 43.69 | sign-off | 43.69 | 63.01 | 58.54 | 40.77 | met |
| ready_after_start | at least 0 | ns | extracted | 81.3 | sign-off | 81.3 | 61.98 | 66.45 | 84.21 | met |
| settle_cm_tx | at most 10 | mV | extracted | 10.33 | typical | 11.53 | 10.57 | 3.649 | 20.79 | missed at tt, slow_cold, fast_hot |
| settle_freq_tx | at most 2 | MHz | extracted | 0.6742 | typical | 0.8819 | 0.9285 | 0.3541 | 1.258 | met |
| settle_swing_tx | at most 2 | % | extracted | 0.3774 | typical | 0.3611 | 0.949 | 0.1396 | 0.5838 | met |
| settle_cm_listen | at most 10 | mV | extracted | 4.307 | typical | 5.545 | 2.697 | 0.7525 | 14.14 | missed at fast_hot |
| settle_freq_listen | at most 2 | MHz | extracted | 0.2544 | typical | 0.3405 | 0.3446 | 0.1157 | 1.074 | met |
| settle_swing_listen | at most 2 | % | extracted | 0.1665 | typical | 0.1848 | 0.1252 | 0.03235 | 0.4933 | met |
| code_step_excursion | at most 10 | MHz | extracted | 25.57 | sign-off | 25.57 | 5.55 | 30.3 | 37.74 | missed at tt, slow_hot, fast_hot |
| code_step_settle | at most 125 | ns | extracted | 43.87 | sign-off | 43.87 | 34.99 | 45.6 | 44.18 | met |

## Supply current and the reference

The iref pin must carry 50 uA x T / 300.15 K (41.4 uA at -40 C, 50 uA at
27 C, 59.7 uA at 85 C), sunk into a diode-connected nfet whose gate is one
gate-source voltage above vss. A source with 1 MOhm of its own must deliver
about 0.8 uA more, which its shunt takes. Every bench feeds the pin from an
ideal source of that law with 0.2 pF to vss, so the pin carries the law
exactly. The reference diode is 5.4% narrower than a mirror unit, so the
tails carry 5.8% over that law. Supply current is the current
of the vdd pin in steady oscillation, from 120 to 160 ns after the enable
edge; it does not include iref. The specification holds it at the typical
corner, and it follows the reference at the others. The power-down current
does not include iref either (datasheet section 4). The clean-clone run of
3ea9095 gave the figures below, in mA, on the extracted transconductor and
bank, at each point's operating code and trimmed DR.

| point | transmit | listen |
|---|---|---|
| tt, 1.80 V | 7.94 | 4.48 |
| tt, 1.62 V | 7.57 | 4.31 |
| tt, 1.98 V | 8.29 | 4.62 |
| slow_cold, 1.62 V | 5.84 | 3.37 |
| slow_cold, 1.98 V | 6.62 | 3.64 |
| slow_hot, 1.62 V | 8.55 | 4.95 |
| slow_hot, 1.98 V | 9.35 | 5.30 |
| fast_hot, 1.62 V | 8.88 | 5.12 |
| fast_hot, 1.98 V | 9.80 | 5.49 |

## Set-up and use

The project needs ngspice, Magic, OpenVAF, Python 3.11, Icarus Verilog,
Yosys, the stock OpenROAD flow under $FLOW_HOME and the sign-off command
`signoff`, which judges every row of the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make sim` | builds the layouts and their simulation netlists, runs the oscillator from the enable edge at tt and 1.80 V, and writes build/startup_tx_tt.png |
| `make test` | builds every layout from its script, the OSDI model, the Icarus testbenches and lasquen_ctrl for d_cosim, runs the unit tests and `signoff run` on every configuration in signoff/; .ci/run calls it |

Other targets:

| command | what it does |
|---|---|
| `make results` | prints the table above from the last sign-off run, and fails plainly when there is none |
| `make plots` | draws the start-up, frequency against code, opened-loop and phase-noise plots into doc/plots/ from a sign-off run folder (RUN, default build/signoff/lasquen), each titled with the run's name (LABEL, default the checked-out commit) |
| `make codes` | reruns the operating-code and DR searches at every corner and supply and writes benches/codes_table.txt, which every bench reads (a circuit change needs it; the opcode and trim benches fail on a stale table) |
| `make typical` | runs the rows with a supply list at tt and 1.80 V alone, for the typical column |
| `make mismatch` | the trim bench with 30 mismatch samples at tt and slow_cold (doc/runs.rst, section 10) |
| `make layout`, `make layout-plot` | build build/gds/lasquen_gm.gds and lasquen_bank.gds, and draw their PNGs |
| `make model` | compiles model/lasquen_osc.va with OpenVAF into build/model/lasquen_osc.osdi |
| `make rtl` | compiles the reset testbench of lasquen_ctrl and its d_cosim image into build/rtl/ (the logic bench compiles its own again in its run folder) |
| `make flow` | takes lasquen_ctrl through the stock OpenROAD flow into build/flow/ and prints its slack at the slow and fast corners and its routing violations |
| `make extracted` | extracts both layouts with `signoff extract` (layout/extract.sh) and merges each device's fingers into build/merged/, the netlists that every configuration simulates (doc/notes/transient-memory.rst, section 4) |

`signoff sim signoff/lasquen.toml BENCH --corner tt --at vdd=1.8 -j 1` runs
one bench at one point while designing.

## CI time and memory

The last `.ci/run` on a clean clone of main, at commit 4545b61, with an
empty HOME, took 44.1 minutes from start to end, 2643 s of it in `make
test` and `make results`, on the machine's 8 cores, exited 0, and ended
`SIGNOFF OPEN` for signoff/lasquen.toml, with only the rows of
signoff/pending failing, and `SIGNOFF PASS` for the two block
configurations. The spec check of signoff/lasquen.toml took 2237 s and its
fault check, which reruns each fault's row in a copy, 343 s. The run is
well over the aim of 30 minutes: the mismatch row runs ten trim searches at
each of the four corners, the pushing row runs at both supply ends of every
corner, the start-up benches run to 560 ns to judge the bias after ready,
the opcode and trim benches search at every corner and supply, and the
band, pushing, noise and model benches run to 210 ns so that slow_cold has
settled. Sampled every 5 s by .ci/run, the largest ngspice process of that
run held 322 MB (the noise bench at slow_hot), within the aim of 500 MB. An
earlier measurement with `/usr/bin/time`, on the clean-clone run of
5447e61, found the transconductor's loop-gain bench of
signoff/lasquen_gm.toml at 286 MB on the merged extraction against 1.21 GB
on signoff's per-finger extraction; it was not repeated. The flow's memory
was not measured. That run gave the same figures as the run of 3ea9095
behind the tables above; the commits after 3ea9095 change documents,
comments and plots only.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written block a file, the top level and the coil model |
| layout/ | the Magic scripts of the transconductor and the bank, and the plot script |
| benches/ | ngspice decks, shared includes, the post-processing scripts and the Icarus bench runner |
| lasquen/ | Python measurements (envelope, t90, swing, ripple, frequency, band, Leeson, logic sequence), the model's fits and runs, report readers and plots |
| model/ | the Verilog-A model of the oscillator |
| rtl/ | lasquen_ctrl, its reset testbench and its d_cosim wrapper |
| flow/ | the OpenROAD flow settings, constraints and timing script of lasquen_ctrl |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, run records, design failure notes and plots |
