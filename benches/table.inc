* ============================================================================
* table.inc   operating and DR codes of the run's corner and supply
* ============================================================================
* The codes come from benches/codes_table.txt, which make codes writes from
* the opcode and trim benches' searches, and the point from the title line
* that signoff writes into run.sp. A point missing from the table leaves the
* list short and fails the run. The fourth word is 1 in a mismatch sample. The including deck sets txlevel, which
* selects the DR code of its range.

.csparam supply = {vdd}
.csparam txrange = {txlevel}

.control
set codes = ( `python3 $ROOT/benches/codes.py lookup run.sp` )
if $#codes <> 4
  echo "no operating and DR codes for this run's corner and supply"
  quit 1
end
set opcode = $codes[1]
set drtx = $codes[2]
set drlisten = $codes[3]
set sample = $codes[4]
set vs = $&supply
set tl = $&txrange
if txrange > 0
  set drcode = $drtx
else
  set drcode = $drlisten
end
echo "opcode = $opcode"
echo "drcode = $drcode"
.endc
