Operating code from the opened loop
===================================

The operating code was the bank code whose small-signal zero-phase frequency
on the opened loop lay nearest the band centre, 2.44175 GHz. The running
transmit frequency lies 32 to 34 MHz above that zero-phase frequency, about
one code step, so the benches ran one code too low. At tt and 1.80 V code 6
ran at 2485.2 MHz and at slow_cold and 1.62 V code 3 at 2483.5 MHz, both on
or above the band's upper edge of 2.4835 GHz.

The offset comes from the large-signal loop. In steady oscillation the pair
and the cascodes limit, and the fold-node lag and the device capacitances
they present differ from those of the small-signal operating point, so the
.ac phase does not give the frequency at which the loop runs.

The operating code is now chosen on the running frequency. The opcode bench
runs a transient at the table's code, measures the frequency over 150 to
200 ns after the enable edge from zero crossings (lasquen.band), and steps
toward the centre until two adjacent codes bracket it. The code nearer the
centre is written into benches/codes_table.txt by ``make codes``, and the
opcode bench fails in sign-off when its walk picks another code. At tt and
1.80 V, code 8 runs at 2435.2 MHz (schematic bias, ctap and buffer,
transconductor and bank extracted, branch codes).
