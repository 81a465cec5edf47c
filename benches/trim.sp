* trim: tank common mode at the best DR code in each range, in oscillation
.param txlevel = {vdd}
.include benches/oscillator.inc

.control
* DR search by operating point in each range, then a transient at the chosen
* code. The transient's shift from the operating point is added to every code
* and the choice is made again, so the code is judged in steady oscillation.
* The common mode is taken over the last 30 ns of a 100 ns run, after listen
* has started at every corner (t90 at most 40 ns), and the run fails if the
* envelope still moves by more than 1% between the halves of that window.
set worst = -1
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
    tran $tm 100.003n 0 $tm

    * settled envelope
    let vd = v(tankp) - v(tankn)
    let early = 0
    let late = 0
    meas tran early pp vd from=70n to=85n
    meas tran late pp vd from=85n to=100n
    if late < 0.05
      echo "range $range code $best: no oscillation in the window"
      quit 1
    end
    let drift = 100 * abs(late - early) / late
    if drift > 1
      echo "range $range code $best: envelope moves $&drift % in the window"
      quit 1
    end
    set driftpct = $&drift

    let cmp = -1
    let cmn = -1
    meas tran cmp avg v(tankp) from=70n to=100n
    meas tran cmn avg v(tankn) from=70n to=100n
    meas tran icmt avg i(vct) from=70n to=100n
    if cmp < 0 or cmn < 0
      echo "range $range code $best: tank common mode was not measured"
      quit 1
    end
    let cmt = (cmp + cmn) / 2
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

  let err = 1000 * abs($cmtran - $vs / 2)
  echo range $range raw cm $cmraw raw current $icmraw code $tried cm in oscillation $cmtran envelope drift $driftpct %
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
.endc
.end
