Model ran at code 0 whatever the code
=====================================

In the first CI run of the model benches (commit 1098f26), model_agreement
was 3.7 to 11.6% and band_model -74 to -278 MHz at every corner, and the
logic bench counted 8 failures. Every model run oscillated at the
frequency of code 0.

A bench refactor had moved the code-word sources (benches/codes.inc) out
of benches/pins.inc, and the model oscillator deck included only
pins.inc. ``alter vcode`` then named no device. ngspice printed "no such
device or model name vcode" and carried on in batch mode, and the code
pins floated low through their 500 ohm.

The model decks now include benches/codes.inc themselves, and
lasquen/modelrun.py fails a run whose log holds any ngspice error line. The
next CI run (cebe300) met every model row.
