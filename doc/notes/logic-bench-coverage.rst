Logic bench blind to en and to edge cases
=========================================

The self-checking logic bench compared tx, code and dr with their requests
but never en, and ran one clean sequence. A copy of lasquen_ctrl whose en
never fell (``en <= en_req | en``) passed it with 0 failures. No case
dropped en or changed tx inside the ready count, asserted reset mid-run or
counted ready from a code change, and the reset test only looked for
unknown outputs.

en is now an expected pin, and the bench holds quiet phases before en
rises, while en is dropped for one clock inside the first count, while the
reset is asserted between two edges, and after power-down. In each the tank
must swing less than 10 mV pp from 15 ns after the phase starts. ready is
checked against every change of en, tx and code at the pins, and must be
low whenever en is low. The reset test now compares every output with its
reset value, in the first reset and in a second one asserted mid-run, and
reads dr with tx forced high, so the transmit trim is seen too. A wrong
value counts in logic.unknown_outputs.

The en mutant now gives 5 failures, among them "en is at 1.00 of the
supply at 166.9 ns, not 0" and "the tank swings 1173.2 mV pp with en low
from 155.6 to 171.9 ns". A reset code of 7 gives logic.unknown_outputs 32.
Both are ``signoff sim signoff/lasquen.toml logic --corner tt`` in scratch
copies of commit 908d8e3, RTL driving the model fitted at tt to the blocks
(lasquen_gm and lasquen_bank extracted, the others schematic).
