* ============================================================================
* model_bank.inc   bank and centre-tap runs for the model
* ============================================================================
* The bank's tank ports hang from the centre-tap block, as in the macro.
* Every file written below is read by lasquen/model.py.

vdd   vdd 0 {vdd}
ven   en  0 {vdd}
.include benches/codes.inc
rc0   c0p code0 500
rc1   c1p code1 500
rc2   c2p code2 500
rc3   c3p code3 500

xbank vdd 0 tankp tankn code0 code1 code2 code3 lasquen_bank
xctap vdd 0 ctap en settle lasquen_ctap
vbp   tankp ctap dc 0 ac 0.5
vbn   tankn ctap dc 0 ac 0.5 180
ictap 0 ctap dc 0

.control

* centre tap Thevenin resistance
save v(ctap)
dc ictap -10u 10u 20u
wrdata ctap_dc.txt v(ctap)
destroy $curplot

* bank admittance per code
set code = 0
while $code < 16
  alter vcode = $code
  save i(vbp) i(vbn)
  ac lin 26 2.2g 2.7g
  let ybank = -(i(vbp) - i(vbn)) / 2
  wrdata bank_{$code}.txt real(ybank) imag(ybank)
  destroy $curplot
  let next = $code + 1
  set code = $&next
end
echo "model_bank done"
.endc
