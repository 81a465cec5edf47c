* pushing: transmit frequency at 1.62 and 1.98 V, operating code
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
* Both supplies run at the operating and DR codes of the run's own point,
* because pushing is the frequency's move with the supply at one code. The
* reset re-creates the circuit at the new supply, which drops the codes and
* the save list, so they are applied again after it.
foreach supply 1.62 1.98
  alterparam vdd = $supply
  reset
  alter vcode = $opcode
  alter vdrcode = $drcode
  save v(tankp) v(tankn) v(vdd)
  tran $tmf 210.003n 0 $tmf
  wrdata push_{$supply}.txt v(tankp) v(tankn) v(vdd)
end
.endc
.end
