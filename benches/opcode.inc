* ============================================================================
* opcode.inc   operating-code search on the opened loop
* ============================================================================
* The operating code is the bank code whose transmit zero-phase frequency lies
* nearest the band centre. The opened loop runs from its own supply, so the
* device under test's supply current stays clean when both share a deck. The
* search leaves the code word of codes.inc set to that code and $opcode,
* $vs and $tl set for later blocks.

.include spice/lasquen_coil.spice
.include benches/openloop.spice

vddol  vddol 0 {vdd}
biol   0 irefol i = 50u * (temper + 273.15) / 300.15
riol   irefol 0 1meg
ciol   irefol 0 0.2p
venol  enol 0 {vdd}
vtxol  txol 0 {vdd}
vtxlvl txlevel 0 {txlevel}
rtxlvl txlevel 0 1meg

xol vddol 0 irefol enol txol code0 code1 code2 code3 dr0 dr1 dr2 dr3
+ olp oln olct olop olon olsp olsn lasquen_openloop
xcoilol olp oln olct lasquen_coil
copol olop 0 50f
conol olon 0 50f
vsp olsp olsc dc 0 ac 0.5
vsn olsn olsc dc 0 ac -0.5
esc olsc 0 olct 0 1

.control
op
set vs = $&v(vdd)
set tl = $&v(txlevel)
set opcode = 0
set berr = 1e12
set code = 0
while $code < 16
  alter vcode = $code
  ac lin 201 1.8g 3.2g
  let h = v(olp) - v(oln)
  let ph = 180 / pi * cph(h)
  let fz = 0
  meas ac fz when ph=0
  let err = abs(fz - 2.44175e9)
  if fz > 0 and $&err < $berr
    set berr = $&err
    set opcode = $code
  end
  destroy $curplot
  let next = $code + 1
  set code = $&next
end
echo "opcode = $opcode"
if $berr > 1e11
  echo "no code has a zero-phase frequency"
  quit 1
end

alter vcode = $opcode
.endc
