* ============================================================================
* pins.inc   supply, reference and logic pins of the macro
* ============================================================================
* The including deck drives enp and txp. Every logic pin sees 500 ohm.

.param c0 = 0 c1 = 0 c2 = 0 c3 = 1

vdd   vdd 0 {vdd}
vrefon refon 0 1
biref  0 iref i = 50u * (temper + 273.15) / 300.15 * v(refon)
riref iref 0 1meg
ciref iref 0 0.2p

rtx   txp tx 500
ren   enp en 500
vc0   c0p 0 {c0*vdd}
vc1   c1p 0 {c1*vdd}
vc2   c2p 0 {c2*vdd}
vc3   c3p 0 {c3*vdd}
rc0   c0p code0 500
rc1   c1p code1 500
rc2   c2p code2 500
rc3   c3p code3 500
vdr0  dr0p 0 0
vdr1  dr1p 0 0
vdr2  dr2p 0 0
vdr3  dr3p 0 {vdd}
rd0   dr0p dr0 500
rd1   dr1p dr1 500
rd2   dr2p dr2 500
rd3   dr3p dr3 500
