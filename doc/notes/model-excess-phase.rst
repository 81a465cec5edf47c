Model frequency 1.5% low with a small-signal fit
================================================

The first fit of the model took Gm and tau from the transconductor's
small-signal Y21 with its outputs held, and its own capacitance from
Y11 + Y12 + Y22. At tt the model oscillated at 2450.36 MHz against the
transistors' 2487.21 MHz, 1.48% low, against the specification's 1%.

The cause is that the block's capacitance falls with the swing, from
953 fF in .ac to 742 fF at 0.6 V peak (sense and outputs tied, 2.44 GHz).
A model with a fixed capacitance and the small-signal phase keeps the
small-signal capacitance in steady oscillation.

The fix is the fit, not the model's form. The five parameters of each
range are fitted together to the block's admittance in .ac and at 0.2, 0.4,
0.6 and 0.8 V peak, which leaves at most 4 fF between model and block at
any amplitude. The model then ran 0.31% high at tt, and at most 0.54% off
at the other corners in the CI run of cebe300 (doc/runs.rst, section 15).
