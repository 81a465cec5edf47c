ready held over a code change
=============================

lasquen_ctrl restarted its ready count only on the edge that raised en or
changed tx. A code change while enabled left ready high while the bank moved
the tank. The bits that turn on wait for their switch nodes' 25 ns bias,
and the bits that turn off act at once, so the frequency runs past the new
code's for about 20 ns. At tt, 1.80 V, transmit, code 8 to 6, the tank ran
at 2602 MHz and then 2658 MHz before settling at 2487 MHz.

The count now also restarts on every edge where code_req differs from code,
so ready falls on the edge that loads the new code and rises four clocks
(125 ns at 32 MHz) after the last change of en, tx or code. The reset
values are unchanged.

The logic bench changes the code while enabled at edge 16. On the design
as it was (with a wrong reset code added in the same scratch copy), the
bench gave 6 failures, among them "ready stays high over the change at
515.68 ns" and "ready does not rise 4 clocks after the change at 515.68 ns".
On the fixed design ready falls at 515.68 ns and rises at 640.68 ns. Both
runs are ``signoff sim signoff/lasquen.toml logic --corner tt`` with the
bench of commit 908d8e3, RTL driving the model fitted at tt to the blocks
(lasquen_gm and lasquen_bank extracted, the others schematic).
