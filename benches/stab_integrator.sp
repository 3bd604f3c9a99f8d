Integrator loop gain in integrate, hold and reset

.include "$ROOT/spice/integrator.sp"
.include "$ROOT/spice/track_hold.sp"

* supplies, reference and bias
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vref vref_src 0 dc 1.9 pwl(0 0 200n 1.9)
Rref vref_src vref 1k
Cref vref 0 20p
Iib_int avdd ib_int dc 20u pwl(0 0 200n 20u)
Iib_th avdd ib_th dc 20u pwl(0 0 200n 20u)

* phase controls: integrate is 1 0 1 1 0, hold 0 0 0 0 1, reset 0 1 0 0 1
.param steer_on=1 rst_on=0 az_on=1 trk_on=1 flip_on=0
Vsteer steer 0 dc {vdd*steer_on} pwl(0 0 200n {vdd*steer_on})
Vsteer_n steer_n 0 dc {vdd*(1-steer_on)} pwl(0 0 200n {vdd*(1-steer_on)})
Vrst rst 0 dc {vdd*rst_on} pwl(0 0 200n {vdd*rst_on})
Vrst_n rst_n 0 dc {vdd*(1-rst_on)} pwl(0 0 200n {vdd*(1-rst_on)})
Vaz az 0 dc {vdd*az_on} pwl(0 0 200n {vdd*az_on})
Vaz_n az_n 0 dc {vdd*(1-az_on)} pwl(0 0 200n {vdd*(1-az_on)})
Vtrk trk 0 dc {vdd*trk_on} pwl(0 0 200n {vdd*trk_on})
Vtrk_n trk_n 0 dc {vdd*(1-trk_on)} pwl(0 0 200n {vdd*(1-trk_on)})
Vflip flip 0 dc {vdd*flip_on} pwl(0 0 200n {vdd*flip_on})
Vflip_n flip_n 0 dc {vdd*(1-flip_on)} pwl(0 0 200n {vdd*(1-flip_on)})

* trim code 3
Vt0 t0 0 dc {vdd} pwl(0 0 200n {vdd})
Vt0_n t0_n 0 0
Vt1 t1 0 dc {vdd} pwl(0 0 200n {vdd})
Vt1_n t1_n 0 0
Vt2 t2 0 0
Vt2_n t2_n 0 dc {vdd} pwl(0 0 200n {vdd})

* gm outputs: cascode drains, high impedance
Cgp gp 0 100f
Cgn gn 0 100f
Rgp gp vref 10meg
Rgn gn vref 10meg

* integrator opened at the ota outputs (Tian injection)
* The ota's CMFB sense pins sit on the far side of the break, so the common-mode run opens the CMFB
* loop and the outer common-mode path through the network together.
Xnetwork avdd 0 gp gn vgp vgn olp oln vref steer steer_n rst rst_n t0 t0_n t1 t1_n t2 t2_n fp fn
+ integrator_network
Xota avdd 0 vgn vgp oap oan vref ib_int olp oln ota
* the control block sets the ac magnitudes and phases of each run
Vzp olp oap dc 0 ac 0
Vzn oln oan dc 0 ac 0
Izp 0 olp dc 0 ac 0
Izn 0 oln dc 0 ac 0

* Switched nodes that only capacitors hold have no DC level. The bleeds stand in for the charge left by
* the previous phase and carry the ota's base current, which drops 0.4 V across 1 G. They act below 1 MHz.
Rbleed_p vgp olp 100k
Rbleed_n vgn oln 100k
Rbleed_fp fp olp 100k
Rbleed_fn fn oln 100k
Rbleed_thp botp thp 100k
Rbleed_thn botn thn 100k

* track-and-hold and mux input as load
Xthnet avdd 0 olp oln botp botn thp thn az az_n trk trk_n flip flip_n track_hold_network
Xthota avdd 0 botn botp thp thn vref ib_th thp thn ota
Cmp thp 0 0.2p
Cmn thn 0 0.2p
Ibp thp 0 3u
Ibn thn 0 3u


* ramp end voltages, set by the control block
.param ns_olp=0 ns_oln=0 ns_oap=0 ns_oan=0 ns_vgp=0 ns_vgn=0 ns_fp=0 ns_fn=0 ns_gp=0 ns_gn=0 ns_botp=0 ns_botn=0 ns_thp=0 ns_thn=0
.param ns_xota_tail=0 ns_xota_e1=0 ns_xota_e2=0 ns_xota_c1=0 ns_xota_c2=0 ns_xota_g=0 ns_xota_f1=0 ns_xota_f2=0 ns_xota_a1=0 ns_xota_a2=0 ns_xota_b1=0 ns_xota_b2=0 ns_xota_xq1_t=0 ns_xota_xq2_t=0
.param ns_xthota_tail=0 ns_xthota_e1=0 ns_xthota_e2=0 ns_xthota_c1=0 ns_xthota_c2=0 ns_xthota_g=0 ns_xthota_f1=0 ns_xthota_f2=0 ns_xthota_a1=0 ns_xthota_a2=0 ns_xthota_b1=0 ns_xthota_b2=0 ns_xthota_xq1_t=0 ns_xthota_xq2_t=0
.nodeset v(olp)={ns_olp} v(oln)={ns_oln} v(oap)={ns_oap} v(oan)={ns_oan}
.nodeset v(vgp)={ns_vgp} v(vgn)={ns_vgn} v(fp)={ns_fp} v(fn)={ns_fn}
.nodeset v(gp)={ns_gp} v(gn)={ns_gn} v(botp)={ns_botp} v(botn)={ns_botn}
.nodeset v(thp)={ns_thp} v(thn)={ns_thn} v(xota.tail)={ns_xota_tail} v(xota.e1)={ns_xota_e1}
.nodeset v(xota.e2)={ns_xota_e2} v(xota.c1)={ns_xota_c1} v(xota.c2)={ns_xota_c2} v(xota.g)={ns_xota_g}
.nodeset v(xota.f1)={ns_xota_f1} v(xota.f2)={ns_xota_f2} v(xota.a1)={ns_xota_a1} v(xota.a2)={ns_xota_a2}
.nodeset v(xota.b1)={ns_xota_b1} v(xota.b2)={ns_xota_b2} v(xota.xq1.t)={ns_xota_xq1_t} v(xota.xq2.t)={ns_xota_xq2_t}
.nodeset v(xthota.tail)={ns_xthota_tail} v(xthota.e1)={ns_xthota_e1} v(xthota.e2)={ns_xthota_e2} v(xthota.c1)={ns_xthota_c1}
.nodeset v(xthota.c2)={ns_xthota_c2} v(xthota.g)={ns_xthota_g} v(xthota.f1)={ns_xthota_f1} v(xthota.f2)={ns_xthota_f2}
.nodeset v(xthota.a1)={ns_xthota_a1} v(xthota.a2)={ns_xthota_a2} v(xthota.b1)={ns_xthota_b1} v(xthota.b2)={ns_xthota_b2}
.nodeset v(xthota.xq1.t)={ns_xthota_xq1_t} v(xthota.xq2.t)={ns_xthota_xq2_t}

.control
set num_threads=1
* Newton from zero volts diverges in the npn13G2 self-heating node, so each configuration first ramps
* the supplies in a transient and sets its end voltages as nodesets. The largest move of a key node
* between the ramp's end and the operating point is printed. The ramp's time step is capped at 0.2 ns,
* because the input npn at zero current stalled it at fast_hot.
let worst_dm = 180
let worst_cm = 180
let found_dm = 0
let found_cm = 0
let worst_shift = 0
foreach config 1 2 3
  if $config = 1
    alterparam steer_on = 1
    alterparam rst_on = 0
    alterparam az_on = 1
    alterparam trk_on = 1
    alterparam flip_on = 0
  end
  if $config = 2
    alterparam steer_on = 0
    alterparam az_on = 0
    alterparam trk_on = 0
    alterparam flip_on = 1
  end
  if $config = 3
    alterparam rst_on = 1
  end
  reset
  tran 0.5n 1.5u 0 0.2n uic
  set ramp = $curplot
  let last = length(time) - 1
  let end_olp = v(olp)[last]
  let end_oln = v(oln)[last]
  let end_oap = v(oap)[last]
  let end_oan = v(oan)[last]
  let end_vgp = v(vgp)[last]
  let end_vgn = v(vgn)[last]
  let end_fp = v(fp)[last]
  let end_fn = v(fn)[last]
  let end_gp = v(gp)[last]
  let end_gn = v(gn)[last]
  let end_botp = v(botp)[last]
  let end_botn = v(botn)[last]
  let end_thp = v(thp)[last]
  let end_thn = v(thn)[last]
  let end_xota_tail = v(xota.tail)[last]
  let end_xota_e1 = v(xota.e1)[last]
  let end_xota_e2 = v(xota.e2)[last]
  let end_xota_c1 = v(xota.c1)[last]
  let end_xota_c2 = v(xota.c2)[last]
  let end_xota_g = v(xota.g)[last]
  let end_xota_f1 = v(xota.f1)[last]
  let end_xota_f2 = v(xota.f2)[last]
  let end_xota_a1 = v(xota.a1)[last]
  let end_xota_a2 = v(xota.a2)[last]
  let end_xota_b1 = v(xota.b1)[last]
  let end_xota_b2 = v(xota.b2)[last]
  let end_xota_xq1_t = v(xota.xq1.t)[last]
  let end_xota_xq2_t = v(xota.xq2.t)[last]
  let end_xthota_tail = v(xthota.tail)[last]
  let end_xthota_e1 = v(xthota.e1)[last]
  let end_xthota_e2 = v(xthota.e2)[last]
  let end_xthota_c1 = v(xthota.c1)[last]
  let end_xthota_c2 = v(xthota.c2)[last]
  let end_xthota_g = v(xthota.g)[last]
  let end_xthota_f1 = v(xthota.f1)[last]
  let end_xthota_f2 = v(xthota.f2)[last]
  let end_xthota_a1 = v(xthota.a1)[last]
  let end_xthota_a2 = v(xthota.a2)[last]
  let end_xthota_b1 = v(xthota.b1)[last]
  let end_xthota_b2 = v(xthota.b2)[last]
  let end_xthota_xq1_t = v(xthota.xq1.t)[last]
  let end_xthota_xq2_t = v(xthota.xq2.t)[last]
  alterparam ns_olp = $&end_olp
  alterparam ns_oln = $&end_oln
  alterparam ns_oap = $&end_oap
  alterparam ns_oan = $&end_oan
  alterparam ns_vgp = $&end_vgp
  alterparam ns_vgn = $&end_vgn
  alterparam ns_fp = $&end_fp
  alterparam ns_fn = $&end_fn
  alterparam ns_gp = $&end_gp
  alterparam ns_gn = $&end_gn
  alterparam ns_botp = $&end_botp
  alterparam ns_botn = $&end_botn
  alterparam ns_thp = $&end_thp
  alterparam ns_thn = $&end_thn
  alterparam ns_xota_tail = $&end_xota_tail
  alterparam ns_xota_e1 = $&end_xota_e1
  alterparam ns_xota_e2 = $&end_xota_e2
  alterparam ns_xota_c1 = $&end_xota_c1
  alterparam ns_xota_c2 = $&end_xota_c2
  alterparam ns_xota_g = $&end_xota_g
  alterparam ns_xota_f1 = $&end_xota_f1
  alterparam ns_xota_f2 = $&end_xota_f2
  alterparam ns_xota_a1 = $&end_xota_a1
  alterparam ns_xota_a2 = $&end_xota_a2
  alterparam ns_xota_b1 = $&end_xota_b1
  alterparam ns_xota_b2 = $&end_xota_b2
  alterparam ns_xota_xq1_t = $&end_xota_xq1_t
  alterparam ns_xota_xq2_t = $&end_xota_xq2_t
  alterparam ns_xthota_tail = $&end_xthota_tail
  alterparam ns_xthota_e1 = $&end_xthota_e1
  alterparam ns_xthota_e2 = $&end_xthota_e2
  alterparam ns_xthota_c1 = $&end_xthota_c1
  alterparam ns_xthota_c2 = $&end_xthota_c2
  alterparam ns_xthota_g = $&end_xthota_g
  alterparam ns_xthota_f1 = $&end_xthota_f1
  alterparam ns_xthota_f2 = $&end_xthota_f2
  alterparam ns_xthota_a1 = $&end_xthota_a1
  alterparam ns_xthota_a2 = $&end_xthota_a2
  alterparam ns_xthota_b1 = $&end_xthota_b1
  alterparam ns_xthota_b2 = $&end_xthota_b2
  alterparam ns_xthota_xq1_t = $&end_xthota_xq1_t
  alterparam ns_xthota_xq2_t = $&end_xthota_xq2_t
  reset
  op
  let shift = 0
  let diff = abs(v(olp) - {$ramp}.end_olp)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(oln) - {$ramp}.end_oln)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(vgp) - {$ramp}.end_vgp)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(vgn) - {$ramp}.end_vgn)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(xota.tail) - {$ramp}.end_xota_tail)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(xthota.tail) - {$ramp}.end_xthota_tail)
  if diff > shift
    let shift = diff
  end
  let shift_mv = 1000 * shift
  echo "configuration $config: operating point minus ramp end at most $&shift_mv mV"
  if shift_mv > worst_shift
    let worst_shift = shift_mv
  end

  foreach side -1 1
    if $side < 0
      alter @vzn[acphase] = 180
      alter @izn[acphase] = 180
    else
      alter @vzn[acphase] = 0
      alter @izn[acphase] = 0
    end
    alter @vzp[acmag] = 1
    alter @vzn[acmag] = 1
    alter @izp[acmag] = 0
    alter @izn[acmag] = 0
    ac dec 20 10k 10G
    set vrun = $curplot
    alter @vzp[acmag] = 0
    alter @vzn[acmag] = 0
    alter @izp[acmag] = 1
    alter @izn[acmag] = 1
    ac dec 20 10k 10G
    set irun = $curplot
    let sign = $side
    let tv = -({$vrun}.v(oap) + sign * {$vrun}.v(oan)) / ({$vrun}.v(olp) + sign * {$vrun}.v(oln))
    let io = {$irun}.i(vzp) + sign * {$irun}.i(vzn)
    let ti = io / (2 - io)
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(tl)
    let tph = 180 / pi * cph(tl)
    let ugf = -1
    let phase = 0
    if tdb[0] > 0
      if vecmin(tdb) < 0
        meas ac ugf when tdb=0 fall=1
      end
    end
    if ugf > 0
      meas ac phase find tph at=ugf
      let pm = 180 + phase
      echo "configuration $config, side_n $side: ugf $&ugf Hz, phase margin $&pm deg"
      if sign < 0
        let found_dm = 1
        if pm < worst_dm
          let worst_dm = pm
        end
      else
        let found_cm = 1
        if pm < worst_cm
          let worst_cm = pm
        end
      end
    else
      echo "configuration $config, side_n $side: loop gain stays below 0 dB"
    end
  end
end
if found_dm > 0
  echo "pm_dm_deg = $&worst_dm"
end
echo "op_shift_mv = $&worst_shift"
* A loop that never reaches 0 dB gives no margin, and no figure is printed for it.
if found_cm > 0
  echo "pm_cm_deg = $&worst_cm"
end
.endc
.end
