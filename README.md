# Lasquen

Lasquen is a 2.45 GHz LC oscillator macro in SKY130 for the transmitter of a
battery-assisted RFID tag. A pin selects a full-swing transmit range or a
low-current listen range. The core is a complementary folded transconductor
whose folding current sources are resistor legs (R1, R2, with trim segments
DR), closed in positive feedback around an external centre-tapped coil, a
fixed MIM capacitor and a four-bit capacitor bank. A differential buffer
delivers the carrier to the modulator driver in transmit.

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

Figures are from the schematic (transistor level, kit models, junction
areas and estimated wire loads; no layout is drawn yet), from the sign-off
run `signoff run signoff/lasquen.toml -j 6` on commit 20b0532, which CI
repeats. Each cell is the worst figure at that corner over its supplies (1.62
and 1.98 V where the row names them), temperatures and mismatch samples; the
table was typed out by `make results` (lasquen/results.py). Rows with no
figure belong to parts not built yet. Every row not met stands in
signoff/pending with its reason: the two loop-gain rows are missed after four
recorded attempts (doc/runs.rst), and the power-down stretch row is missed at
fast_hot.

| row | limit | unit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|---|
| function_typical | at least 90 | % of vdd | 105.2 |  |  |  | met |
| function_tx | at least 90 | % of vdd | 104.7 | 104.3 | 104.4 | 103.8 | met |
| startup_tx | at most 100 | ns | 23.72 | 24.8 | 27.61 | 41.77 | met |
| startup_listen | at most 100 | ns | 32.49 | 26.9 | 45.07 | 94.84 | met |
| swing_tx | at least 600 | mV pp diff | 820.9 | 905.3 | 853.5 | 682.4 | met |
| swing_listen | at least 250 | mV pp diff | 580.4 | 692.3 | 587.4 | 393.1 | met |
| envelope_tx | at most 5 | % | 0.1823 | 0.4637 | 0.1608 | 0.5578 | met |
| envelope_listen | at most 5 | % | 0.2325 | 0.1202 | 0.2773 | 0.8342 | met |
| loop_gain_tx | at least 2 |  | 1.85 | 2.238 | 1.714 | 1.564 | missed at tt, slow_hot, fast_hot |
| loop_gain_listen | at least 1.5 |  | 1.512 | 1.84 | 1.392 | 1.284 | missed at slow_hot, fast_hot |
| band | at least 0 | MHz | 37.53 | 31.89 | 29.95 | 32.9 | met |
| band_step | at most 40 | MHz | 30.15 | 34.08 | 33.71 | 24.04 | met |
| band_model | at least 0 | MHz |  |  |  |  | no figure |
| band_step_model | at most 40 | MHz |  |  |  |  | no figure |
| tank_cm | at most 60 | mV | 11.41 | 12.23 | 8.817 | 10.47 | met |
| tank_cm_mismatch | at most 60 | mV | 16.24 |  |  |  | met |
| pushing | at most 80 | MHz/V | 38.67 | 61.54 | 49.65 | 33.49 | met |
| supply_current_tx | at most 8 | mA | 7.072 |  |  |  | met |
| supply_current_listen | at most 4.5 | mA | 4.452 |  |  |  | met |
| model_agreement | at most 1 | % |  |  |  |  | no figure |
| phase_noise_tx | at most -110 (stretch) | dBc/Hz | -116 | -116.6 | -114.7 | -114.8 | met |
| powerdown_current | at most 1 (stretch) | uA | 0.2859 | 0.0323 | 0.0323 | 2.457 | missed at fast_hot |
| logic_bench | at most 0 |  |  |  |  |  | no figure |
| logic_reset | at most 0 |  |  |  |  |  | no figure |
| flow_setup_slow | at least 0 | ns |  |  |  |  | no figure |
| flow_hold_slow | at least 0 | ns |  |  |  |  | no figure |
| flow_setup_fast | at least 0 | ns |  |  |  |  | no figure |
| flow_hold_fast | at least 0 | ns |  |  |  |  | no figure |
| flow_route | at most 0 |  |  |  |  |  | no figure |
| oscillation_tx | at least 1 |  | 1.85 | 2.238 | 1.714 | 1.564 | met |
| oscillation_listen | at least 1 |  | 1.512 | 1.84 | 1.392 | 1.284 | met |
| startup_after_supply | at most 100 | ns | 26.13 | 24.18 | 28 | 30.46 | met |
| startup_reenable | at most 100 | ns | 24.66 | 23.31 | 25.25 | 31.58 | met |

## Set-up and use

The project needs ngspice, Python 3.11 and the sign-off command `signoff`,
which judges every row of the specification. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending.

Two commands do all the set-up on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make sim` | runs the oscillator from the enable edge at the typical corner, prints its figures and writes doc/plots/startup_tx_tt.png |
| `make test` | runs the unit tests and `signoff run signoff/lasquen.toml`; .ci/run calls it |

`signoff sim signoff/lasquen.toml BENCH --corner tt` runs one bench at one
corner while designing, and `make results` prints the table above from the
last sign-off run.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written block a file, the top level and the coil model |
| benches/ | ngspice decks, shared includes and the post-processing scripts |
| lasquen/ | Python measurements (envelope, t90, swing, ripple, frequency, band, Leeson) and plots |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, run records, design failure notes and plots |
