* pushing: transmit frequency at 1.62 and 1.98 V, operating code
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
* The reset re-creates the circuit at the new supply, which drops the
* operating code and the save list, so both are applied again after it.
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  let n0 = $opcode % 2
  let n1 = floor($opcode / 2) % 2
  let n2 = floor($opcode / 4) % 2
  let n3 = floor($opcode / 8) % 2
  let l0 = n0 * $supply
  let l1 = n1 * $supply
  let l2 = n2 * $supply
  let l3 = n3 * $supply
  alter vc0 = $&l0
  alter vc1 = $&l1
  alter vc2 = $&l2
  alter vc3 = $&l3
  save v(tankp) v(tankn) v(vdd)
  tran $tmf 90.003n 0 $tmf
  wrdata push_{$supply}.txt v(tankp) v(tankn) v(vdd)
end
.endc
.end
