# Lasquen

Lasquen is a 2.45 GHz LC oscillator macro in SKY130 for the transmitter of a
battery-assisted RFID tag. A pin selects a full-swing transmit range or a
low-current listen range. The core is a complementary folded transconductor
whose folding current sources are resistor legs (R1, R2, with trim segments
DR), closed in positive feedback around an external centre-tapped coil, a
fixed MIM capacitor and a four-bit capacitor bank. A differential buffer
delivers the carrier to the modulator driver in transmit. The control block
lasquen_ctrl, in SystemVerilog, sequences the macro's pins on the tag clock
and raises ready once the oscillation has settled, and a Verilog-A model
for OpenVAF, fitted from block runs, carries the bank-code sweep. The
transconductor and the bank are drawn in Magic and signed off clean in DRC
and LVS. The other blocks are schematics. doc/datasheet.rst is the
datasheet.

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

The table below is from the CI run of commit cebe300 on a clean clone
(`.ci/run`, 15.5 minutes), which ended `SIGNOFF PASS` for
signoff/lasquen.toml, signoff/lasquen_gm.toml and signoff/lasquen_bank.toml
and caught all four planted faults. Its typical column, where that run has
no tt point at 1.80 V, is from `make typical` on the same commit. It was
typed out by `python3 -m lasquen.results table` from the figures in those
runs' folders. In the transistor rows the transconductor and the bank are
their extracted layouts (capacitance only, fingers merged as in `make
extracted`) and the bias, centre-tap and buffer blocks are schematics. The
model rows are the Verilog-A model fitted from block runs at each corner,
the logic rows are lasquen_ctrl in Icarus, and the flow rows are its routed
netlist. Each corner cell is the worst figure at that corner over its
supplies (1.62 and 1.98 V where the row names them), temperatures and
mismatch samples. Every row is met except the power-down stretch row at
fast_hot, which gates nothing and stands in signoff/pending.

| row | limit | unit | netlist | typical | from | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.8 |  |  |  | met |
| function_tx | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.3 | 102.4 | 104.2 | 103.5 | met |
| startup_tx | at most 100 | ns | extracted | 16.52 | typical | 16.57 | 18.75 | 21.84 | 18.23 | met |
| startup_listen | at most 100 | ns | extracted | 23.12 | typical | 22.18 | 20.52 | 30.56 | 33.21 | met |
| swing_tx | at least 600 | mV pp diff | extracted | 1094 | typical | 1006 | 762.3 | 1082 | 1079 | met |
| swing_listen | at least 250 | mV pp diff | extracted | 678.1 | typical | 616.4 | 469.6 | 704.2 | 676.1 | met |
| envelope_tx | at most 5 | % | extracted | 0.1994 | typical | 0.1835 | 0.7588 | 0.2401 | 0.4586 | met |
| envelope_listen | at most 5 | % | extracted | 0.2098 | typical | 0.2038 | 0.2482 | 0.2872 | 0.44 | met |
| loop_gain_tx | at least 2 |  | extracted | 2.296 | sign-off | 2.17 | 2.129 | 2.248 | 2.042 | met |
| loop_gain_listen | at least 1.5 |  | extracted | 1.675 | sign-off | 1.584 | 1.554 | 1.651 | 1.507 | met |
| band | at least 0 | MHz | extracted | 20.8 | typical | 28.48 | 30.35 | 31.14 | 28.08 | met |
| band_step | at most 40 | MHz | extracted | 26.93 | typical | 28.49 | 37.2 | 35.91 | 25.1 | met |
| band_model | at least 0 | MHz | model | 41.29 | sign-off | 41.29 | 32.87 | 25.49 | 41.27 | met |
| band_step_model | at most 40 | MHz | model | 36.66 | sign-off | 36.66 | 39.45 | 36.08 | 33.82 | met |
| tank_cm | at most 60 | mV | extracted | 4.383 | typical | 19.89 | 19.93 | 30.62 | 35.17 | met |
| tank_cm_mismatch | at most 60 | mV | extracted | 4.383 | typical | 27.7 |  |  |  | met |
| pushing | at most 80 | MHz/V | extracted | 43.46 | sign-off | 43.46 | 26.12 | 53.41 | 64.63 | met |
| supply_current_tx | at most 8 | mA | extracted | 7.849 | sign-off | 7.849 |  |  |  | met |
| supply_current_listen | at most 4.5 | mA | extracted | 4.431 | sign-off | 4.431 |  |  |  | met |
| model_agreement | at most 1 | % | model against extracted | 0.3089 | sign-off | 0.3089 | 0.5386 | 0.3157 | 0.339 | met |
| phase_noise_tx | at most -110 (stretch) | dBc/Hz | extracted | -116.2 | sign-off | -116.2 | -114 | -114.7 | -116.8 | met |
| powerdown_current | at most 1 (stretch) | uA | extracted |  | none | 0.2899 | 0.03334 | 0.03334 | 2.477 | missed at fast_hot |
| logic_bench | at most 0 |  | RTL and model | 0 | sign-off | 0 |  |  |  | met |
| logic_reset | at most 0 |  | RTL | 0 | sign-off | 0 |  |  |  | met |
| flow_setup_slow | at least 0 | ns | routed netlist | 15.94 | sign-off | 15.94 |  |  |  | met |
| flow_hold_slow | at least 0 | ns | routed netlist | 0.5005 | sign-off | 0.5005 |  |  |  | met |
| flow_setup_fast | at least 0 | ns | routed netlist | 17.68 | sign-off | 17.68 |  |  |  | met |
| flow_hold_fast | at least 0 | ns | routed netlist | 0.2078 | sign-off | 0.2078 |  |  |  | met |
| flow_route | at most 0 |  | routed netlist | 0 | sign-off | 0 |  |  |  | met |
| oscillation_tx | at least 1 |  | extracted | 2.296 | sign-off | 2.296 | 2.129 | 2.248 | 2.303 | met |
| oscillation_listen | at least 1 |  | extracted | 1.675 | sign-off | 1.675 | 1.554 | 1.651 | 1.692 | met |
| startup_after_supply | at most 100 | ns | extracted | 16.46 | sign-off | 16.46 | 18.67 | 21.7 | 16.49 | met |
| startup_reenable | at most 100 | ns | extracted | 16.57 | sign-off | 16.57 | 18.59 | 21.56 | 16.36 | met |
| startup_ctrl_tx | at most 100 | ns | extracted | 16.4 | sign-off | 16.4 | 18.7 | 21.76 | 16.51 | met |
| ready_after_start | at least 0 | ns | extracted | 108.6 | sign-off | 108.6 | 106.3 | 103.2 | 108.5 | met |

## Supply current and the reference

The iref pin must carry 50 uA x T / 300.15 K (41.4 uA at -40 C, 50 uA at
27 C, 59.7 uA at 85 C), sunk into a diode-connected nfet whose gate is one
gate-source voltage above vss. Every bench drives it that way through 1 MOhm
in parallel with 0.2 pF. Supply current is the current of the vdd pin in
steady oscillation, from 120 to 160 ns after the enable edge; it does not
include iref. The specification holds it at the typical corner, and it
follows the reference at the others. The CI run of c1e87f2 gave the
figures below, in mA, on the extracted transconductor and bank. The circuit
is unchanged since, and the run of cebe300 gave the same typical figures.

| point | transmit | listen |
|---|---|---|
| tt, 1.80 V | 7.85 | 4.43 |
| tt, 1.62 V | 7.47 | 4.26 |
| tt, 1.98 V | 8.18 | 4.58 |
| slow_cold, 1.62 V | 5.78 | 3.29 |
| slow_cold, 1.98 V | 6.49 | 3.55 |
| slow_hot, 1.62 V | 8.37 | 4.87 |
| slow_hot, 1.98 V | 9.28 | 5.26 |
| fast_hot, 1.62 V | 8.82 | 5.10 |
| fast_hot, 1.98 V | 9.73 | 5.50 |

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

The CI run of commit cebe300 on a clean clone, with an empty HOME, took
15.5 minutes (930 s) on the machine's 8 cores, within the aim of 30
minutes. Of that, the OpenROAD flow of lasquen_ctrl took 56 s, and the fault
check, which reruns each fault's row in a copy, 128 s for
signoff/lasquen.toml. The run of 5da755d, which changed only documents and
the labels of the results table, took 16.2 minutes (970 s) and gave the
same figure in every corner cell. The CI run of c1e87f2, before the model, the logic
and the flow were built, took 12.3 minutes.

The oscillator's benches simulate the extracted transconductor and bank
with the fingers of each device merged into one device with m (`make
extracted`, doc/notes/transient-memory.rst, section 4), which gives the
same figures as the single fingers and runs about six times faster. Memory
was not sampled in the run of cebe300. Measured with `/usr/bin/time` in
`signoff sim`, a start-up run, startup_ctrl, the model benches and the
logic bench each hold about 236 MB. In the CI run of c1e87f2, sampled every
5 s, the largest ngspice process of signoff/lasquen.toml held 305 MB, and
the largest of the whole run, 1.21 GB, was the loopgain_listen bench of
signoff/lasquen_gm.toml, which simulates the transconductor finger by
finger from signoff's own extraction, twice in the opened loop, for about
35 s at each of three corners. It is over the aim of 500 MB. The machine
never had more than 4.1 GB in use in that run. The flow's memory was not
measured.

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
