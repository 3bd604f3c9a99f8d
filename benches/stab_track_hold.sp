Track-and-hold loop gain in track and hold

.include "$ROOT/spice/track_hold.sp"

* supplies, reference and bias
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vref vref_src 0 dc 1.9 pwl(0 0 200n 1.9)
Rref vref_src vref 1k
Cref vref 0 20p
Iib avdd ib dc 20u pwl(0 0 200n 20u)

* phase controls: track is 1 1 0, hold 0 0 1
.param az_on=1 trk_on=1 flip_on=0
Vaz az 0 dc {vdd*az_on} pwl(0 0 200n {vdd*az_on})
Vaz_n az_n 0 dc {vdd*(1-az_on)} pwl(0 0 200n {vdd*(1-az_on)})
Vtrk trk 0 dc {vdd*trk_on} pwl(0 0 200n {vdd*trk_on})
Vtrk_n trk_n 0 dc {vdd*(1-trk_on)} pwl(0 0 200n {vdd*(1-trk_on)})
Vflip flip 0 dc {vdd*flip_on} pwl(0 0 200n {vdd*flip_on})
Vflip_n flip_n 0 dc {vdd*(1-flip_on)} pwl(0 0 200n {vdd*(1-flip_on)})

* integrator output as the source, about its closed-loop output impedance
Vinp inp_src 0 dc 1.9 pwl(0 0 200n 1.9)
Vinn inn_src 0 dc 1.9 pwl(0 0 200n 1.9)
Rinp inp_src inp 200
Rinn inn_src inn 200

* track-and-hold opened at the ota outputs (Tian injection)
* The ota's CMFB sense pins sit on the far side of the break, so the common-mode run opens the CMFB
* loop and the outer common-mode path through the network together.
Xnetwork avdd 0 inp inn botp botn olp oln az az_n trk trk_n flip flip_n track_hold_network
Xota avdd 0 botn botp oap oan vref ib olp oln f1 f2 ota
Xclamp avdd f1 f2 fold_clamp
* the control block sets the ac magnitudes and phases of each run
Vzp olp oap dc 0 ac 0
Vzn oln oan dc 0 ac 0
Izp 0 olp dc 0 ac 0
Izn 0 oln dc 0 ac 0

* The bottom plates float in hold. The bleeds stand in for the sampled charge and carry the ota's base
* current, which drops 0.4 V across 1 G. They act below 2 MHz.
Rbleed_p botp olp 100k
Rbleed_n botn oln 100k

* mux input
Cmp olp 0 0.2p
Cmn oln 0 0.2p
Ibp olp 0 3u
Ibn oln 0 3u


* ramp end voltages, set by the control block
.param ns_olp=0 ns_oln=0 ns_oap=0 ns_oan=0 ns_botp=0 ns_botn=0 ns_inp=0 ns_inn=0
.param ns_xota_tail=0 ns_xota_e1=0 ns_xota_e2=0 ns_xota_c1=0 ns_xota_c2=0 ns_xota_g=0 ns_f1=0 ns_f2=0 ns_xota_a1=0 ns_xota_a2=0 ns_xota_b1=0 ns_xota_b2=0 ns_xota_xq1_t=0 ns_xota_xq2_t=0
.nodeset v(olp)={ns_olp} v(oln)={ns_oln} v(oap)={ns_oap} v(oan)={ns_oan}
.nodeset v(botp)={ns_botp} v(botn)={ns_botn} v(inp)={ns_inp} v(inn)={ns_inn}
.nodeset v(xota.tail)={ns_xota_tail} v(xota.e1)={ns_xota_e1} v(xota.e2)={ns_xota_e2} v(xota.c1)={ns_xota_c1}
.nodeset v(xota.c2)={ns_xota_c2} v(xota.g)={ns_xota_g} v(f1)={ns_f1} v(f2)={ns_f2}
.nodeset v(xota.a1)={ns_xota_a1} v(xota.a2)={ns_xota_a2} v(xota.b1)={ns_xota_b1} v(xota.b2)={ns_xota_b2}
.nodeset v(xota.xq1.t)={ns_xota_xq1_t} v(xota.xq2.t)={ns_xota_xq2_t}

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
foreach config 1 2
  if $config = 1
    alterparam az_on = 1
    alterparam trk_on = 1
    alterparam flip_on = 0
  end
  if $config = 2
    alterparam az_on = 0
    alterparam trk_on = 0
    alterparam flip_on = 1
  end
  reset
  tran 0.5n 1.5u 0 0.2n uic
  set ramp = $curplot
  let last = length(time) - 1
  let end_olp = v(olp)[last]
  let end_oln = v(oln)[last]
  let end_oap = v(oap)[last]
  let end_oan = v(oan)[last]
  let end_botp = v(botp)[last]
  let end_botn = v(botn)[last]
  let end_inp = v(inp)[last]
  let end_inn = v(inn)[last]
  let end_xota_tail = v(xota.tail)[last]
  let end_xota_e1 = v(xota.e1)[last]
  let end_xota_e2 = v(xota.e2)[last]
  let end_xota_c1 = v(xota.c1)[last]
  let end_xota_c2 = v(xota.c2)[last]
  let end_xota_g = v(xota.g)[last]
  let end_f1 = v(f1)[last]
  let end_f2 = v(f2)[last]
  let end_xota_a1 = v(xota.a1)[last]
  let end_xota_a2 = v(xota.a2)[last]
  let end_xota_b1 = v(xota.b1)[last]
  let end_xota_b2 = v(xota.b2)[last]
  let end_xota_xq1_t = v(xota.xq1.t)[last]
  let end_xota_xq2_t = v(xota.xq2.t)[last]
  alterparam ns_olp = $&end_olp
  alterparam ns_oln = $&end_oln
  alterparam ns_oap = $&end_oap
  alterparam ns_oan = $&end_oan
  alterparam ns_botp = $&end_botp
  alterparam ns_botn = $&end_botn
  alterparam ns_inp = $&end_inp
  alterparam ns_inn = $&end_inn
  alterparam ns_xota_tail = $&end_xota_tail
  alterparam ns_xota_e1 = $&end_xota_e1
  alterparam ns_xota_e2 = $&end_xota_e2
  alterparam ns_xota_c1 = $&end_xota_c1
  alterparam ns_xota_c2 = $&end_xota_c2
  alterparam ns_xota_g = $&end_xota_g
  alterparam ns_f1 = $&end_f1
  alterparam ns_f2 = $&end_f2
  alterparam ns_xota_a1 = $&end_xota_a1
  alterparam ns_xota_a2 = $&end_xota_a2
  alterparam ns_xota_b1 = $&end_xota_b1
  alterparam ns_xota_b2 = $&end_xota_b2
  alterparam ns_xota_xq1_t = $&end_xota_xq1_t
  alterparam ns_xota_xq2_t = $&end_xota_xq2_t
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
  let diff = abs(v(botp) - {$ramp}.end_botp)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(botn) - {$ramp}.end_botn)
  if diff > shift
    let shift = diff
  end
  let diff = abs(v(xota.tail) - {$ramp}.end_xota_tail)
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
