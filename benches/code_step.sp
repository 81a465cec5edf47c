* code_step: frequency through bank code changes while enabled, transmit, at the table's DR
* ============================================================================
* code_step.sp   bank code steps during oscillation, transmit
* ============================================================================
* The code word steps 8, 6, 8, 7, 8 at the times in lasquen/codestep.py. The
* pin sources of codes.inc step at once, so a capacitor on every code pin
* gives the 500 ohm source a 100 ps (10 to 90%) edge. The tank starts from
* the enable edge's own residue, with no kick.

.param txlevel = {vdd}

.include spice/lasquen.spice
.include spice/lasquen_coil.spice
.include benches/pins.inc
.include benches/codes.inc
.include benches/table.inc

xdut  vdd 0 iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3 tankp tankn ctap outp outn lasquen
xcoil tankp tankn ctcoil lasquen_coil
vct   ctcoil ctap 0
cop   outp 0 50f
con   outn 0 50f

* code pin edges
cedge0 code0 0 90f
cedge1 code1 0 90f
cedge2 code2 0 90f
cedge3 code3 0 90f

vena  enp ena 0
venb  ena 0 pwl(0 0 10n 0 10.1n {vdd})
vtx   txp 0 {txlevel}

.options vntol=1e-9 abstol=1e-12

.control
alter vdrcode = $drcode

* code word 8, 6, 8, 7, 8, each step 1 ps long
alter @vcode[pwl] = [ 0 8 200n 8 200.001n 6 350n 6 350.001n 8 500n 8 500.001n 7 650n 7 650.001n 8 ]
save v(tankp) v(tankn)
tran 4p 800.003n 0 4p
wrdata code_step.txt v(tankp) v(tankn)
.endc
.end
