* powerdown: supply current with en held low
.include spice/lasquen.spice
.include spice/lasquen_coil.spice
.include benches/pins.inc

ven   enp 0 0
vtx   txp 0 {vdd}

xdut vdd 0 iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3 tankp tankn ctap outp outn lasquen
xcoil tankp tankn ctap lasquen_coil
cop outp 0 50f
con outn 0 50f

.control
tran 100p 200n
meas tran iavg avg i(vdd) from=100n to=200n
let ipd = -1e6 * iavg
echo "ipd_ua = $&ipd"
.endc
.end
