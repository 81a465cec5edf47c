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
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let l0 = b0 * $vs
  let l1 = b1 * $vs
  let l2 = b2 * $vs
  let l3 = b3 * $vs
  alter vc0 = $&l0
  alter vc1 = $&l1
  alter vc2 = $&l2
  alter vc3 = $&l3
  save v(tankp) v(tankn) v(vdd)
  tran $tmf 90.003n 0 $tmf
  wrdata band_{$code}.txt v(tankp) v(tankn) v(vdd)
  let next = $code + 1
  set code = $&next
end
.endc
.end
