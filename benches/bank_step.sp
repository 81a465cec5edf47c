* bank_step: differential capacitance of lasquen_bank at every code, 2.44 GHz
* ============================================================================
* bank_step.sp   bank capacitance per code at the band centre
* ============================================================================
* The tank pins are driven in antiphase about half the supply, so the figure is
* the differential capacitance that the coil sees (C_pn plus a quarter of the
* grounded parts). Code pins see 500 ohm from their sources.

vdd   vdd 0 {vdd}
vcm   cm 0 {vdd / 2}
vp    tankp cm dc 0 ac 0.5
vn    tankn cm dc 0 ac -0.5

.include benches/codes.inc

rc0   c0p code0 500
rc1   c1p code1 500
rc2   c2p code2 500
rc3   c3p code3 500

xbank vdd 0 tankp tankn code0 code1 code2 code3 lasquen_bank

.control
save vp#branch vn#branch vdd
op
set vs = $&v(vdd)
echo "# code cdiff_ff" > bank_c.txt
set code = 0
while $code < 16
  alter vcode = $code
  ac lin 1 2.44g 2.44g
  let idiff = (i(vn) - i(vp)) / 2
  let cff = 1e15 * imag(idiff) / (2 * pi * 2.44e9)
  echo "$code $&cff" >> bank_c.txt
  let next = $code + 1
  set code = $&next
end
.endc
.end
