# Lasquen

Lasquen is a 2.45 GHz LC oscillator macro in SKY130 for the transmitter of a
battery-assisted RFID tag. A pin selects a full-swing transmit range or a
low-current listen range. The core is a complementary folded transconductor
whose folding current sources are resistor legs (R1, R2, with trim segments
DR), closed in positive feedback around an external centre-tapped coil, a
fixed MIM capacitor and a four-bit capacitor bank. A differential buffer
delivers the carrier to the modulator driver in transmit. The
transconductor and the bank are drawn in Magic and signed off clean in DRC
and LVS; the other blocks are schematics.

## Block diagram

```
 iref ──► lasquen_bias ──► mirror, cascode and gate lines, settle ──┐
  en, tx ──────┘                                                     ▼
 dr[3:0] ──────────────────────────────────────────►  lasquen_gm  ◄──►  tankp / tankn  ◄──►  coil (external)
                                                    listen + tx slice       ▲    │              │
 code[3:0] ─────────────────────────────────────►  lasquen_bank ────────────┘    │            ctap ◄── lasquen_ctap
                                                                                 ▼
                                                           lasquen_buf (transmit only) ──► outp / outn
```

## Results

The table below is from the CI run of commit 892e4cc on a clean clone
(`.ci/run`). It was typed out by `python3 -m lasquen.results table` from the
figures in that run's folders. The transconductor and the bank are their
extracted layouts (capacitance only); the bias, centre-tap and buffer blocks
are schematics. Each corner cell is the worst figure at that corner over its
supplies (1.62 and 1.98 V where the row names them), temperatures and
mismatch samples. Rows with no figure belong to parts not built yet. That
run ended `SIGNOFF FAIL` for signoff/lasquen.toml and `SIGNOFF PASS` for
signoff/lasquen_gm.toml and signoff/lasquen_bank.toml. It failed on three
items that were not yet in signoff/pending and now are: the pushing row,
missed at slow_hot and fast_hot; startup_reenable, whose every run stopped
with a time-step error at 109 ns; and the planted circuit fault
pair_own_node, which the fault check did not count as caught. The
power-down stretch row is missed at fast_hot. No run has yet confirmed that
the present main ends `SIGNOFF OPEN`.

| row | limit | unit | netlist | typical | from | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|
| function_typical | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.8 |  |  |  | met |
| function_tx | at least 90 | % of vdd | extracted | 104.8 | sign-off | 104.3 | 102.3 | 104.3 | 103.5 | met |
| startup_tx | at most 100 | ns | extracted |  | none | 16.69 | 35.77 | 22.05 | 18.35 | met |
| startup_listen | at most 100 | ns | extracted |  | none | 24.85 | 20.87 | 32.31 | 26.85 | met |
| swing_tx | at least 600 | mV pp diff | extracted |  | none | 1011 | 751.8 | 1071 | 1073 | met |
| swing_listen | at least 250 | mV pp diff | extracted |  | none | 621.4 | 465.9 | 699.3 | 677.8 | met |
| envelope_tx | at most 5 | % | extracted |  | none | 0.1657 | 0.7169 | 0.2385 | 0.5428 | met |
| envelope_listen | at most 5 | % | extracted |  | none | 0.2121 | 0.2188 | 0.2199 | 0.4529 | met |
| loop_gain_tx | at least 2 |  | extracted | 2.283 | sign-off | 2.181 | 2.121 | 2.239 | 2.047 | met |
| loop_gain_listen | at least 1.5 |  | extracted | 1.662 | sign-off | 1.591 | 1.545 | 1.643 | 1.51 | met |
| band | at least 0 | MHz | extracted |  | none | 26.41 | 28.22 | 38.53 | 31.18 | met |
| band_step | at most 40 | MHz | extracted |  | none | 28.53 | 36.14 | 36.13 | 22.32 | met |
| band_model | at least 0 | MHz |  |  | none |  |  |  |  | no figure |
| band_step_model | at most 40 | MHz |  |  | none |  |  |  |  | no figure |
| tank_cm | at most 60 | mV | extracted |  | none | 19.39 | 26.31 | 23.84 | 35.95 | met |
| tank_cm_mismatch | at most 60 | mV | extracted |  | none | 21.82 |  |  |  | met |
| pushing | at most 80 | MHz/V | extracted | 63.13 | sign-off | 63.13 | 74.71 | 96.35 | 80.76 | missed at slow_hot, fast_hot |
| supply_current_tx | at most 8 | mA | extracted | 7.845 | sign-off | 7.845 |  |  |  | met |
| supply_current_listen | at most 4.5 | mA | extracted | 4.431 | sign-off | 4.431 |  |  |  | met |
| model_agreement | at most 1 | % |  |  | none |  |  |  |  | no figure |
| phase_noise_tx | at most -110 (stretch) | dBc/Hz | extracted | -116.2 | sign-off | -116.2 | -114 | -114.8 | -116.9 | met |
| powerdown_current | at most 1 (stretch) | uA | extracted |  | none | 0.2899 | 0.03335 | 0.03335 | 2.477 | missed at fast_hot |
| logic_bench | at most 0 |  |  |  | none |  |  |  |  | no figure |
| logic_reset | at most 0 |  |  |  | none |  |  |  |  | no figure |
| flow_setup_slow | at least 0 | ns |  |  | none |  |  |  |  | no figure |
| flow_hold_slow | at least 0 | ns |  |  | none |  |  |  |  | no figure |
| flow_setup_fast | at least 0 | ns |  |  | none |  |  |  |  | no figure |
| flow_hold_fast | at least 0 | ns |  |  | none |  |  |  |  | no figure |
| flow_route | at most 0 |  |  |  | none |  |  |  |  | no figure |
| oscillation_tx | at least 1 |  | extracted | 2.283 | sign-off | 2.283 | 2.121 | 2.239 | 2.285 | met |
| oscillation_listen | at least 1 |  | extracted | 1.662 | sign-off | 1.662 | 1.545 | 1.643 | 1.676 | met |
| startup_after_supply | at most 100 | ns | extracted | 16.86 | sign-off | 16.86 | 36.11 | 21.89 | 17 | met |
| startup_reenable | at most 100 | ns |  |  | none |  |  |  |  | no figure |

## Supply current and the reference

The iref pin must carry 50 uA x T / 300.15 K (41.4 uA at -40 C, 50 uA at
27 C, 59.7 uA at 85 C), sunk into a diode-connected nfet whose gate is one
gate-source voltage above vss. Every bench drives it that way through 1 MOhm
in parallel with 0.2 pF. Supply current is the current of the vdd pin in
steady oscillation, from 120 to 160 ns after the enable edge; it does not
include iref. The specification holds it at the typical corner, and it
follows the reference at the others. The sign-off run of the results table
gave the figures below, in mA, on the extracted transconductor and bank.

| point | transmit | listen |
|---|---|---|
| tt, 1.80 V | 7.85 | 4.43 |
| tt, 1.62 V | 7.47 | 4.26 |
| tt, 1.98 V | 8.19 | 4.58 |
| slow_cold, 1.62 V | 5.77 | 3.29 |
| slow_cold, 1.98 V | 6.51 | 3.55 |
| slow_hot, 1.62 V | 8.36 | 4.87 |
| slow_hot, 1.98 V | 9.29 | 5.26 |
| fast_hot, 1.62 V | 8.82 | 5.10 |
| fast_hot, 1.98 V | 9.72 | 5.50 |

## Set-up and use

The project needs ngspice, Magic, Python 3.11 and the sign-off command
`signoff`, which judges every row of the specification. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make sim` | builds the layouts and their simulation netlists, runs the oscillator from the enable edge at tt and 1.80 V, and writes doc/plots/startup_tx_tt.png |
| `make test` | builds every layout from its script, runs the unit tests and `signoff run` on every configuration in signoff/; .ci/run calls it |

Other targets:

| command | what it does |
|---|---|
| `make results` | prints the table above from the last sign-off run, and fails plainly when there is none |
| `make typical` | runs the rows with a supply list at tt and 1.80 V alone, for the typical column |
| `make mismatch` | the trim bench with 30 mismatch samples at tt and slow_cold (doc/runs.rst, section 10) |
| `make layout`, `make layout-plot` | build build/gds/lasquen_gm.gds and lasquen_bank.gds, and draw their PNGs |
| `make extracted` | extracts both layouts with `signoff extract` and merges each device's fingers into build/merged/, the netlists that the oscillator's benches simulate (doc/notes/transient-memory.rst, section 4) |

`signoff sim signoff/lasquen.toml BENCH --corner tt --at vdd=1.8 -j 1` runs
one bench at one point while designing.

## CI time and memory

The CI run of commit 892e4cc on a clean clone, with an empty HOME, took 74
minutes on the machine's 8 cores (538 CPU minutes), against the aim of 30
minutes. The aim is missed because every transistor row now runs on the
extracted transconductor, whose 572 extracted transistors (38 in the
schematic) make each transient several times slower; the trim bench with its
ten mismatch samples is the largest share. One `make sim` run shared the
machine for about five minutes of it. Each start-up run on the extracted
blocks holds about 1.1 GB resident (measured with ps during the run),
against an aim of 500 MB; eight at once take about 9 GB of the machine's
23 GB (doc/notes/transient-memory.rst).

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written block a file, the top level and the coil model |
| layout/ | the Magic scripts of the transconductor and the bank, and the plot script |
| benches/ | ngspice decks, shared includes and the post-processing scripts |
| lasquen/ | Python measurements (envelope, t90, swing, ripple, frequency, band, Leeson) and plots |
| signoff/ | the configurations, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, run records, design failure notes and plots |
