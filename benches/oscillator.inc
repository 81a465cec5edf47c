* ============================================================================
* oscillator.inc   macro with its logic pins driven by the bench
* ============================================================================
* The enable edge is at 10 ns. The settled window, 150 to 200 ns after it,
* lies after the bias has settled, and the benches that judge the running
* frequency or common mode take it from here.

.include benches/macro.inc
.include benches/codes.inc

vena  enp ena 0
venb  ena 0 pwl(0 0 10n 0 10.1n {vdd})
vtx   txp 0 {txlevel}

.control
set settle_from = 160n
set settle_half = 185n
set settle_to   = 210n
set settle_stop = 210.003n

* table's codes on the device under test
alter vcode = $opcode
alter vdrcode = $drcode
.endc
