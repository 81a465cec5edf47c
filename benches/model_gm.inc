* ============================================================================
* model_gm.inc   transconductor and buffer runs for the model
* ============================================================================
* The tank and sense ports hang from the centre-tap block through sources, so
* the transconductor's common-mode current sets their level as in the macro.
* Each range runs at its DR code from the table, because the tank's MOS
* capacitors follow that level. Every file written below is read by
* lasquen/model.py.

vdd   vdd 0 {vdd}
* iref is fed as in benches/pins.inc, which says why.
biref 0 iref i = 50u * (temper + 273.15) / 300.15
ciref iref 0 0.2p
ven   en  0 {vdd}
vtx   tx  0 {vdd}

* DR pins from vdrcode
.param txlevel = {vdd}
.include benches/table.inc
.include benches/codes.inc

xbias vdd 0 en tx vgn vgp iref vtailn_tx vtailp vtailp_tx
+ vcasn vcasn_tx vcasp vcasp_tx settle lasquen_bias
xgm   vdd 0 tankp tankn sensep sensen vgn vgp
+ iref vtailn_tx vtailp vtailp_tx vcasn vcasn_tx vcasp vcasp_tx
+ settle dr0p dr1p dr2p dr3p lasquen_gm
xbuf  vdd 0 tankp tankn iref outp outn en tx lasquen_buf
cop   outp 0 50f
con   outn 0 50f
xctap vdd 0 ctap en settle lasquen_ctap

* Sense and outputs carry the same differential drive, as in the closed loop.
vop   tankp  ctap dc 0 ac 0.5
von   tankn  ctap dc 0 ac 0.5 180
vsp   sensep ctap dc 0 ac 0.5
vsn   sensen ctap dc 0 ac 0.5 180

.control
echo "dr_tx = $drtx"
echo "dr_listen = $drlisten"
save i(vop) i(von) i(vsp) i(vsn)
set pass = 0
foreach range tx listen
  if $pass > 0
    alter vtx dc = 0
    alter vdrcode = $drlisten
  else
    alter vdrcode = $drtx
  end
  set pass = 1

* small signal
  ac lin 1 2.44g 2.44g
  let ycore = -(i(vop) + i(vsp) - i(von) - i(vsn)) / 2
  wrdata gm_small_{$range}.txt real(ycore) imag(ycore)
  destroy $curplot

* Each large-signal run starts from the operating point and keeps its last
* four cycles.
  foreach amplitude 0.2 0.4 0.6 0.8
    let half = $amplitude / 2
    alter @vop[sin] = [ 0 $&half 2.44g ]
    alter @vsp[sin] = [ 0 $&half 2.44g ]
    let half = -$amplitude / 2
    alter @von[sin] = [ 0 $&half 2.44g ]
    alter @vsn[sin] = [ 0 $&half 2.44g ]
    tran 1p 4.1n 2.4n 1p
    let icore = -(i(vop) + i(vsp) - i(von) - i(vsn)) / 2
    wrdata gm_large_{$range}_{$amplitude}.txt icore
    destroy $curplot
  end
  alter vop dc = 0
  alter von dc = 0
  alter vsp dc = 0
  alter vsn dc = 0
end
echo "model_gm done"
.endc
