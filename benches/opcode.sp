* opcode: operating code from the running transmit frequency
.param txlevel = {vdd}
.include benches/oscillator.inc

.control

* ----------------------------------------------------------------------------
* Walk over the bank codes
* ----------------------------------------------------------------------------
* A transient at the table's code gives the running frequency over the
* settled window of oscillator.inc, and the walk steps toward the band
* centre until two adjacent codes bracket it or the bank ends. A code step is
* 30 to 40 MHz, so a current table costs two runs. The frequency comes from
* benches/codes.py, which prints it with 1 when it lies above the centre, and
* its opcode post picks the code nearest the centre from the files and
* compares it with the table.
save v(tankp) v(tankn) v(vdd)
set code = $opcode
set step = 0
set runs = 0
while $runs < 16
  alter vcode = $code
  tran $tmf $settle_stop $settle_from $tmf
  set file = opcode_{$code}.txt
  wrdata $file v(tankp) v(tankn) v(vdd)
  destroy $curplot
  set side = ( `python3 $ROOT/benches/codes.py side $file` )
  if $#side <> 2
    echo "code $code: running frequency was not measured"
    quit 1
  end
  echo code $code runs at $side[1] MHz
  set above = $side[2]
  if $step = 0
    set step = -1
    if $above = 1
      set step = 1
    end
  else
    if $above <> $lastabove
      break
    end
  end
  set lastabove = $above
  let next = $code + $step
  if next < 0 or next > 15
    break
  end
  set code = $&next
  let count = $runs + 1
  set runs = $&count
end
.endc
.end
