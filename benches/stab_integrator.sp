Integrator loop gain in integrate, hold and reset

.include "$ROOT/spice/integrator.sp"
.include "$ROOT/spice/track_hold.sp"

* supplies, reference and bias
Vdd avdd 0 {vdd}
Vref vref_src 0 1.9
Rref vref_src vref 1k
Cref vref 0 20p
Iib_int avdd ib_int 20u
Iib_th avdd ib_th 20u

* phase controls: integrate is 1 0 1 1 0, hold 0 0 0 0 1, reset 0 1 0 0 1
.param steer_on=1 rst_on=0 az_on=1 trk_on=1 flip_on=0
Vsteer steer 0 {vdd*steer_on}
Vsteer_n steer_n 0 {vdd*(1-steer_on)}
Vrst rst 0 {vdd*rst_on}
Vrst_n rst_n 0 {vdd*(1-rst_on)}
Vaz az 0 {vdd*az_on}
Vaz_n az_n 0 {vdd*(1-az_on)}
Vtrk trk 0 {vdd*trk_on}
Vtrk_n trk_n 0 {vdd*(1-trk_on)}
Vflip flip 0 {vdd*flip_on}
Vflip_n flip_n 0 {vdd*(1-flip_on)}

* trim code 3
Vt0 t0 0 {vdd}
Vt0_n t0_n 0 0
Vt1 t1 0 {vdd}
Vt1_n t1_n 0 0
Vt2 t2 0 0
Vt2_n t2_n 0 {vdd}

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
* inject_v or inject_i selects the run, side_n is -1 for differential and +1 for common mode
.param inject_v=1 inject_i=0 side_n=-1
Vzp olp oap dc 0 ac {inject_v}
Vzn oln oan dc 0 ac {inject_v*side_n}
Izp 0 olp dc 0 ac {inject_i}
Izn 0 oln dc 0 ac {inject_i*side_n}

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

.nodeset v(olp)=1.9 v(oln)=1.9 v(oap)=1.9 v(oan)=1.9 v(vgp)=1.9 v(vgn)=1.9 v(fp)=1.9 v(fn)=1.9
.nodeset v(thp)=1.9 v(thn)=1.9 v(botp)=1.9 v(botn)=1.9 v(gp)=1.9 v(gn)=1.9

.control
set num_threads=1
let worst_dm = 180
let worst_cm = 180
let found_dm = 0
let found_cm = 0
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
  foreach side -1 1
    alterparam side_n = $side
    alterparam inject_v = 1
    alterparam inject_i = 0
    reset
    ac dec 20 10k 10G
    set vrun = $curplot
    alterparam inject_v = 0
    alterparam inject_i = 1
    reset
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
* A loop that never reaches 0 dB gives no margin, and no figure is printed for it.
if found_cm > 0
  echo "pm_cm_deg = $&worst_cm"
end
.endc
.end
