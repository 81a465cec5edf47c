* ============================================================================
* pins.inc   supply, reference and logic pins of the macro
* ============================================================================
* The including deck drives enp, txp and c0p to dr3p, from its own sources
* and benches/codes.inc or from lasquen_ctrl. Every logic pin sees 500 ohm.

vdd   vdd 0 {vdd}
* iref carries the datasheet's law exactly, from an ideal source with the
* largest capacitance the datasheet allows. A source's own shunt of 1 MOhm
* would take about 0.8 uA of it at the pin's level; the datasheet's source
* delivers the law into the pin, so the benches carry no shunt.
vrefon refon 0 1
biref  0 iref i = 50u * (temper + 273.15) / 300.15 * v(refon)
ciref iref 0 0.2p

rtx   txp tx 500
ren   enp en 500

rc0   c0p code0 500
rc1   c1p code1 500
rc2   c2p code2 500
rc3   c3p code3 500
rd0   dr0p dr0 500
rd1   dr1p dr1 500
rd2   dr2p dr2 500
rd3   dr3p dr3 500
