* ============================================================================
* lasquen_coil.spice   lumped centre-tapped coil bench model
* ============================================================================
* Fitted with ct at AC ground and a differential drive between a and b, giving
* 2.42 nH and a Q of 9.3 at 2.4 GHz. Self-resonance is near 14.6 GHz.

.subckt lasquen_coil a b ct

* ----------------------------------------------------------------------------
* Windings
* ----------------------------------------------------------------------------
* The half inductance sits below 1.21 nH because the shunt capacitance lifts
* the effective value at 2.4 GHz.
lhalfa    a      senda   1.174n
rhalfa    senda  ct      1.772          $ series loss, sets Q
lhalfb    ct     sendb   1.174n
rhalfb    sendb  b       1.772
cwinding  a      b       35f            $ turn-to-turn capacitance

* ----------------------------------------------------------------------------
* Oxide and substrate
* ----------------------------------------------------------------------------
coxa      a      suba    60f
rsuba     suba   0       500
csuba     suba   0       60f
coxb      b      subb    60f
rsubb     subb   0       500
csubb     subb   0       60f

.ends lasquen_coil
