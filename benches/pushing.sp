* pushing: transmit frequency at 1.62 and 1.98 V, operating code
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
* The reset re-creates the circuit at the new supply, which drops the
* operating code and the save list, so both are applied again after it.
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  alter vcode = $opcode
  save v(tankp) v(tankn) v(vdd)
  tran $tmf 90.003n 0 $tmf
  wrdata push_{$supply}.txt v(tankp) v(tankn) v(vdd)
end
.endc
.end
