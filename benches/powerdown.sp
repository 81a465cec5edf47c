* powerdown: supply current with en held low
.param txlevel = {vdd}
.include spice/lasquen.spice
.include spice/lasquen_coil.spice
.include benches/pins.inc
.include benches/codes.inc
.include benches/table.inc

ven   enp 0 0
vtx   txp 0 {vdd}

xdut vdd 0 iref en tx code0 code1 code2 code3 dr0 dr1 dr2 dr3 tankp tankn ctap outp outn lasquen
xcoil tankp tankn ctap lasquen_coil
cop outp 0 50f
con outn 0 50f

.control
alter vcode = $opcode
alter vdrcode = $drcode
save vdd#branch
tran 100p 200n

* A failed meas keeps the value set before it.
let iavg = 1
meas tran iavg avg i(vdd) from=100n to=200n
if iavg > 0
  echo "power-down current was not measured"
  quit 1
end
let ipd = -1e6 * iavg
echo "ipd_ua = $&ipd"
.endc
.end
