* ============================================================================
* oscillator.inc   macro with its logic pins driven by the bench
* ============================================================================
* The enable edge is at 10 ns.

.include benches/macro.inc
.include benches/codes.inc

vena  enp ena 0
venb  ena 0 pwl(0 0 10n 0 10.1n {vdd})
vtx   txp 0 {txlevel}

.control
* code on the device under test
alter vcode = $opcode
.endc
