* trim: tank common mode at the best DR code in each range, in oscillation
.param txlevel = {vdd}
.include benches/oscillator.inc

.control

* ----------------------------------------------------------------------------
* DR search in each range
* ----------------------------------------------------------------------------
* An operating point at each of the 16 codes gives the common mode, and the
* code nearest half the supply is run in a transient at the operating code.
* The transient's shift from the operating point is added to every code and
* the choice made again, so a code that the oscillation moves is run once
* more. The common mode and envelope are taken over the settled window of
* oscillator.inc, and the run fails if either still moves between the
* window's halves: an envelope by more than 1%, a common mode by more than
* 5 mV in 25 ns, which is the creep of a bias that has not settled (the
* settle_cm rows judge the slower movement that remains after 200 ns).
* Both ranges are searched before the run fails, so make codes can still
* record the codes.
set worst = -1
set unsettled = 0
set worstdrift = 0
save v(ctap) v(tankp) v(tankn) vct#branch
foreach range 1 0
  let tl = $range * $vs
  alter vtx = $&tl
  alter vena = $vs
  set cmlist = ( )
  set icmlist = ( )
  set dr = 0
  while $dr < 16
    alter vdrcode = $dr
    op
    set cmlist = ( $cmlist $&v(ctap) )
    set icmlist = ( $icmlist $&i(vct) )
    let next = $dr + 1
    set dr = $&next
  end
  echo range $range operating-point common mode by DR code $cmlist
  set cmraw = $cmlist[9]
  set icmraw = $icmlist[9]

  set pass = 0
  set shift = 0
  set tried = -1
  while $pass < 2
    set best = 0
    set berr = 1e9
    set dr = 0
    while $dr < 16
      let ix = $dr + 1
      set ixs = $&ix
      let e = abs($cmlist[$ixs] + $shift - $vs / 2)
      if $&e < $berr
        set berr = $&e
        set best = $dr
      end
      let next = $dr + 1
      set dr = $&next
    end
    if $best = $tried
      break
    end
    alter vdrcode = $best
    alter vena = 0
    tran $tm $settle_stop $settle_from $tm

    * settled envelope
    let vd = v(tankp) - v(tankn)
    let early = 0
    let late = 0
    meas tran early pp vd from=$settle_from to=$settle_half
    meas tran late pp vd from=$settle_half to=$settle_to
    if late < 0.05
      echo "range $range code $best: no oscillation in the window"
      quit 1
    end
    let drift = 100 * abs(late - early) / late
    if drift > 1
      echo "range $range code $best: envelope moves $&drift % in the window"
      set unsettled = 1
    end
    set driftpct = $&drift

    * settled common mode
    let cmp = -1
    let cmn = -1
    let cmpl = -1
    let cmnl = -1
    meas tran cmp avg v(tankp) from=$settle_from to=$settle_half
    meas tran cmn avg v(tankn) from=$settle_from to=$settle_half
    meas tran cmpl avg v(tankp) from=$settle_half to=$settle_to
    meas tran cmnl avg v(tankn) from=$settle_half to=$settle_to
    meas tran icmt avg i(vct) from=$settle_from to=$settle_to
    if cmp < 0 or cmn < 0 or cmpl < 0 or cmnl < 0
      echo "range $range code $best: tank common mode was not measured"
      quit 1
    end
    let cmdrift = 1000 * abs(cmpl + cmnl - cmp - cmn) / 2
    if cmdrift > 5
      echo "range $range code $best: common mode moves $&cmdrift mV in the window"
      set unsettled = 1
    end
    if cmdrift > $worstdrift
      set worstdrift = $&cmdrift
    end
    let cmt = (cmp + cmn + cmpl + cmnl) / 4
    set cmtran = $&cmt
    set icmtrim = $&icmt
    let ib = $best + 1
    set ibs = $&ib
    let sh = cmt - $cmlist[$ibs]
    set shift = $&sh
    set tried = $best
    alter vena = $vs
    let next = $pass + 1
    set pass = $&next
  end
  if $range = 1
    set trimtx = $tried
  else
    set trimlisten = $tried
  end

  let err = 1000 * abs($cmtran - $vs / 2)
  echo range $range raw cm $cmraw raw current $icmraw code $tried cm in oscillation $cmtran envelope drift $driftpct % cm drift $&cmdrift mV
  if $&err > $worst
    set worst = $&err
    let rawmv = 1000 * abs($cmraw - $vs / 2)
    let rawua = 1e6 * abs($icmraw)
    let trimua = 1e6 * abs($icmtrim)
    set out_raw_mv = $&rawmv
    set out_raw_ua = $&rawua
    set out_trim_ua = $&trimua
  end
end
echo "cm_error_mv = $worst"
echo "cm_raw_mv = $out_raw_mv"
echo "icm_raw_ua = $out_raw_ua"
echo "icm_trim_ua = $out_trim_ua"
echo "cm_drift_mv = $worstdrift"
echo "trim_dr_tx = $trimtx"
echo "trim_dr_listen = $trimlisten"

* ----------------------------------------------------------------------------
* Against the table
* ----------------------------------------------------------------------------
* The codes found are kept for make codes. A nominal run fails when they
* differ from the table, because every other bench runs at the table's codes
* and a stale table would judge them at codes the part does not use. A
* mismatch sample has no table entry of its own.
echo "dr_tx $trimtx" > codes_found.txt
echo "dr_listen $trimlisten" >> codes_found.txt
echo "unsettled $unsettled" >> codes_found.txt
set stale = 0
if $sample = 0
  if $trimtx <> $drtx or $trimlisten <> $drlisten
    echo "trim picks DR $trimtx transmit and $trimlisten listen, the table holds $drtx and $drlisten: the table is stale, run make codes"
    set stale = 1
  end
end
if $unsettled = 1
  echo "the common mode or envelope has not settled in the window"
end
if $stale = 1 or $unsettled = 1
  quit 1
end
.endc
.end
