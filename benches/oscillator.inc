* ============================================================================
* oscillator.inc   macro, coil and loads for transient benches
* ============================================================================
* The enable edge is at 10 ns. A 1 mV differential offset is held at the
* transconductor input (25 nA through the 40 k gate resistors), and the
* coil's centre tap returns through vct so its current can be read.

.include spice/lasquen.spice
.include benches/pins.inc
.include benches/opcode.inc

vena  enp ena 0
venb  ena 0 pwl(0 0 10n 0 10.1n {vdd})
vtx   txp 0 {txlevel}

xdut vdd 0 iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3 tankp tankn ctap outp outn lasquen
xcoil tankp tankn ctcoil lasquen_coil
vct   ctcoil ctap 0
cop   outp 0 50f
con   outn 0 50f
iosn  0 xdut.xgm.gnp 25n
iosp  0 xdut.xgm.gpp 25n

.options vntol=1e-9 abstol=1e-14
