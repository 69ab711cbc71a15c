* loopgain: Tian's two-run loop-gain measurement (hand-written), included last
* by the stability benches.  Each bench places its probe on the loop's
* boundary net, with the parameter u:
*   vi  LOAD DRIVER dc 0 ac {u}      (+ at the load end)
*   ii  0 LOAD      dc 0 ac {1-u}
* (a differential loop puts a probe on each side, the n side with the signs
* reversed) and gives its probe voltage and current as bench arithmetic:
*   bvn vn 0 v = <the load end's voltage, or half the differential one>
*   bin in 0 v = <i(vi), or half the difference of the two>
* T = -1 / (1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2)), run 1 (plot ac1) with u = 1, run 2 with
* u = 0.  The bench sets .csparam full_scale: with 0 the loop is measured at
* idle (Vx = Vy = 0) only, with 1 also at Vx = +0.5 V and at Vx = -0.5 V, each
* with Vy = +0.5 V.  Every point prints pm_deg (180 degrees plus the phase of T
* where |T| = 1), so the worst one is judged; labelled copies name the point.
.control
foreach vxop 0 0.5 -0.5
  let skip = (full_scale eq 0) and ($vxop ne 0)
  if skip eq 0
    let vyop = 0.5*($vxop ne 0)
    alterparam vx=$vxop
    alterparam vy=$&vyop
    set t0name = t0_db
    set ph0name = t0_phase_deg
    set ugfname = ugf_mhz
    set pmname = pm_idle_deg
    if $vxop > 0
      set t0name = t0_fs_pos_db
      set ph0name = t0_phase_fs_pos_deg
      set ugfname = ugf_fs_pos_mhz
      set pmname = pm_fs_pos_deg
    end
    if $vxop < 0
      set t0name = t0_fs_neg_db
      set ph0name = t0_phase_fs_neg_deg
      set ugfname = ugf_fs_neg_mhz
      set pmname = pm_fs_neg_deg
    end

    * the two runs; each point starts from empty plots, so run 1 is ac1
    alterparam u=1
    reset
    ac dec 20 1k 10g
    let v1 = v(vn)
    let i1 = v(in)
    alterparam u=0
    reset
    ac dec 20 1k 10g
    let v2 = v(vn)
    let i2 = v(in)

    let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let t0 = tdb[0]
    let ph0 = tph[0]
    echo "$t0name = $&t0"
    echo "$ph0name = $&ph0"
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let ugfm = ugf/1e6
    echo "$ugfname = $&ugfm"
    echo "$pmname = $&pm"
    echo "pm_deg = $&pm"
    setplot const
    destroy all
  end
end
.endc
