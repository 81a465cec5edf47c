* ============================================================================
* openloop.inc   opened loop at the table's codes
* ============================================================================
* The loop is opened at the coupling caps with a replica load (see
* benches/openloop.spice) and runs from its own supply, so the device under
* test's supply current stays clean when both share a deck. The including
* deck sets $opcode, $drcode and $tl, from benches/table.inc.

.include benches/pins.inc
.include benches/codes.inc
.include spice/lasquen_coil.spice
.include benches/openloop.spice

ven    enp 0 0
vtx    txp 0 0

vddol  vddol 0 {vdd}
* iref is fed as in benches/pins.inc, which says why.
biol   0 irefol i = 50u * (temper + 273.15) / 300.15
ciol   irefol 0 0.2p
venol  enol 0 {vdd}
vtxol  txol 0 {vdd}

xol vddol 0 irefol enol txol code0 code1 code2 code3 dr0 dr1 dr2 dr3
+ olp oln olct olop olon olsp olsn lasquen_openloop
xcoilol olp oln olct lasquen_coil
copol olop 0 50f
conol olon 0 50f
vsp olsp olsc dc 0 ac 0.5
vsn olsn olsc dc 0 ac -0.5
esc olsc 0 olct 0 1

.control
alter vcode = $opcode
alter vdrcode = $drcode
alter vtxol = $tl
.endc
