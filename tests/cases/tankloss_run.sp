* a reduced loopgain deck: the lines benches/tankloss.py rewrites
.param vdd=1.8
xgm a b lasquen_gm
xbuf a b lasquen_buf
.control
op
set tl = $&v(txlevel)
ac lin 201 1.8g 3.2g
.endc
iinj  olp oln dc 0 ac 0
.control
alter vtxol = $tl
ac lin 1401 1.8g 3.2g
meas ac f0 when ph=0
set f0s = $&f0
set gains = $&gain
alter @iinj[acmag] = 1
ac lin 3 $f0s $f0s 1
let rpar = 1 / real(1 / zv)
let gmms = 1000 * $gains / zmag
let gmdeg = -180 / pi * cph(zv)
echo "rp_ohm = $&rpar"
echo "gm_ms = $&gmms"
echo "gm_phase_deg = $&gmdeg"
.endc
.end
