DR trim inside the bias creep
=============================

The trim bench judged the tank common mode 70 to 100 ns after the enable
edge. The pair gate bias lines still creep there with a time constant of
about 440 ns, and the common mode falls by tens of millivolts after the
window, so the code chosen was not the settled one. At tt the bench chose DR
10, where the settled common mode and the operating point both favour DR 8.

The trim now takes an operating point at each of the 16 DR codes in each
range and confirms the choice with one transient at the operating code,
judged 150 to 200 ns after the enable edge. The run fails when the common
mode moves by more than 1 mV, or the envelope by more than 1%, between the
two halves of that window. The codes are still written for ``make codes``,
which names every point that did not settle in the header of
benches/codes_table.txt.

On the present bias the window has not settled. At tt and 1.62 V the common
mode moves 1.40 to 1.72 mV between the halves in both ranges, and the
transient lies about 50 mV above the operating point at the same code, so
the bench picks DR 10 in transmit and 9 in listen (schematic bias, ctap and
buffer, transconductor and bank extracted, branch codes). The fix is in the
bias, which must settle within 150 ns of the enable edge. The table must be
made again with ``make codes`` once it does.
