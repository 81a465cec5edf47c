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

RESULTS_TABLE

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
corner while designing.

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written block a file, the top level and the coil model |
| benches/ | ngspice decks, shared includes and the post-processing scripts |
| lasquen/ | Python measurements (envelope, t90, swing, ripple, frequency, band, Leeson) and plots |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, run records, design failure notes and plots |
