* band: transmit frequency at the operating code and its neighbours
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
let low = $opcode - 1
let high = $opcode + 1
if low < 0
  let low = 0
end
if high > 15
  let high = 15
end
set code = $&low
set last = $&high

* transient at each code
while $code <= $last
  alter vcode = $code
  save v(tankp) v(tankn) v(vdd)
  tran $tmf 210.003n 0 $tmf
  wrdata band_{$code}.txt v(tankp) v(tankn) v(vdd)
  let next = $code + 1
  set code = $&next
end
.endc
.end
