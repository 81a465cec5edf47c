Supply pushing with DR trimmed at 1.98 V
========================================

At slow_hot the pushing bench held each point's own table codes over 1.62
to 1.98 V. At the 1.98 V codes (code 4, DR 10) it gave 95.1 MHz/V against
the specification's 80, where the 1.62 V codes (code 3, DR 4) gave
51.1 MHz/V (``signoff sim signoff/lasquen.toml pushing --corner slow_hot``
on commit 63e0881, transconductor and bank extracted).

Two things combined. At ss and 85 C the tank common mode at a fixed DR code
moves with the supply: at DR 8 in transmit it is 141 mV below half the
supply at 1.62 V and 45 mV above at 1.98 V (operating point, schematic).
The current sinks of the cascode-gate replicas run out of drain voltage at
1.62 V, because vcasp and vcasp_tx sit at 0.18 and 0.13 V against a
saturation voltage of 0.22 V. With those four sinks replaced by ideal
sources the move fell to 56 mV. The trims at the two supply ends therefore
lie six codes apart. The frequency also falls whenever the common mode
leaves half the supply, because one set of cascodes then spends longer in
triode. At the 1.62 V codes the common mode at 1.98 V stood 106 mV high and
held the 1.98 V frequency 10 MHz down, and this offset is what kept the
bench at 51 MHz/V. With the common mode trimmed at each end (DR 4 at
1.62 V, DR 10 at 1.98 V) the old MOS capacitors left 77.5 MHz/V. They had
been sized on the 1.62 V trim alone.

Attempt 1 kept nmos capacitors alone and made them 600 um wide at l=0.15
(against 90 um at l=0.5), with the fixed MIM cut from 0.425 to 0.18 pF.
The sizes came from scratch transients at slow_hot, code 4, on the
extracted blocks with the capacitors swapped in the netlist, in MHz/V at
the two trims:

=======================================  ======  =======
nmos capacitors on each tank node        DR 4    DR 10
=======================================  ======  =======
90 um at l=0.5 (before)                  48.8    95.0
180 um at l=0.5                          13.6    51.0
300 um at l=0.15                         44.3    91.4
450 um at l=0.15                         24.4    67.6
600 um at l=0.15                         7.4     45.2
=======================================  ======  =======

Per unit of capacitance the pushing they take back hardly depends on the
length, and l=0.15 cuts the channel's RC, which the kit's model leaves
out, to about a tenth. The clean-clone CI run of commit d52df65 met
pushing at every point (58.5 MHz/V at worst), but the frequency now
followed the tank common mode so closely that its settling after ready
(the pending settle_cm rows, 10 to 20 mV) moved the frequency by 1.99 MHz
in transmit at fast_hot, 1.62 V, against the own limit of 2 MHz, where the
old capacitors gave 0.69 MHz.

The fix splits the capacitance between nmos capacitors to vss, which
follow the common mode, and pmos capacitors to vdd, which follow the supply
less the common mode. Both rise with the supply, and only their difference
follows the common mode. The nmos share must stay large, because a part
trimmed at 1.98 V runs 100 mV low at 1.62 V and the nmos capacitors then
lose capacitance where the cascodes add it. Replays of the CI run's decks
with the split changed gave, in MHz/V and MHz:

==========================  ==================  ========================
nmos and pmos fingers       pushing, slow_hot   settle_freq_tx, worst of
a side (w=5, l=0.15)        1.98 V codes        three 1.62 V points
==========================  ==================  ========================
120 and 0 (attempt 1)       58.5                1.99
110 and 10                  62.6                1.64
100 and 20                  66.7                1.29
90 and 30                   70.8                0.93
110 and 30                  54.2                1.33
120 and 30                  46.2                1.51
==========================  ==================  ========================

110 nmos and 30 pmos fingers a side were kept, with the fixed MIM cut to
0.13 pF for code 8 near band centre at tt. After ``make codes``, ``signoff
sim`` of the pushing, loop-gain, band, model and start-up benches on the
working tree that became commit 2b5d2e9 gave pushing of 8.3 to 57.0 MHz/V
over the eight points, 57.0 at the 1.98 V point of slow_hot (code 5, DR 10)
and 10.8 at its 1.62 V point (code 4, DR 4), and settle_freq_tx of at most
1.35 MHz. Scratch transients of the same netlists at slow_hot, code 5,
gave 15.1, 22.2, 29.8, 37.8 and 46.9 MHz/V for the codes trimmed in
between (DR 5 to 9). The worst loop gains are 2.072 in transmit and 1.518
in listen (fast_hot, 1.62 V), against 2.075 and 1.517 before.

The larger capacitors also exposed the model bench. Its block runs held
DR 8 while the part runs at its trimmed code, so at slow_cold (DR 0) their
tank common mode sat about 180 mV low, the capacitors lost capacitance, and
the model ran 1.37% above the transistors. The block runs now take each
range's DR code from the table, as every other bench does, and the
agreement is at most 0.41% (slow_hot).

The common mode's move with the supply at ss and 85 C was not mended, so a
part trimmed at 1.98 V still runs about 100 mV low at 1.62 V. Giving the
replica sinks their saturation voltage there needs either a lower leg
voltage, which costs loop gain, or low-density sink mirrors, which cost
listen current and matching; neither was tried.
