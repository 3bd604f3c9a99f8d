Track-and-hold loop gain in track and hold

.include "$ROOT/spice/track_hold.sp"

* supplies, reference and bias
Vdd avdd 0 {vdd}
Vref vref_src 0 1.9
Rref vref_src vref 1k
Cref vref 0 20p
Iib avdd ib 20u

* phase controls: track is 1 1 0, hold 0 0 1
.param az_on=1 trk_on=1 flip_on=0
Vaz az 0 {vdd*az_on}
Vaz_n az_n 0 {vdd*(1-az_on)}
Vtrk trk 0 {vdd*trk_on}
Vtrk_n trk_n 0 {vdd*(1-trk_on)}
Vflip flip 0 {vdd*flip_on}
Vflip_n flip_n 0 {vdd*(1-flip_on)}

* integrator output as the source, about its closed-loop output impedance
Vinp inp_src 0 1.9
Vinn inn_src 0 1.9
Rinp inp_src inp 200
Rinn inn_src inn 200

* track-and-hold opened at the ota outputs (Tian injection)
* The ota's CMFB sense pins sit on the far side of the break, so the common-mode run opens the CMFB
* loop and the outer common-mode path through the network together.
Xnetwork avdd 0 inp inn botp botn olp oln az az_n trk trk_n flip flip_n track_hold_network
Xota avdd 0 botn botp oap oan vref ib olp oln ota
* inject_v or inject_i selects the run, side_n is -1 for differential and +1 for common mode
.param inject_v=1 inject_i=0 side_n=-1
Vzp olp oap dc 0 ac {inject_v}
Vzn oln oan dc 0 ac {inject_v*side_n}
Izp 0 olp dc 0 ac {inject_i}
Izn 0 oln dc 0 ac {inject_i*side_n}

* The bottom plates float in hold. The bleeds stand in for the sampled charge and carry the ota's base
* current, which drops 0.4 V across 1 G. They act below 2 MHz.
Rbleed_p botp olp 100k
Rbleed_n botn oln 100k

* mux input
Cmp olp 0 0.2p
Cmn oln 0 0.2p
Ibp olp 0 3u
Ibn oln 0 3u

.nodeset v(olp)=1.9 v(oln)=1.9 v(oap)=1.9 v(oan)=1.9 v(botp)=1.9 v(botn)=1.9

.control
set num_threads=1
let worst_dm = 180
let worst_cm = 180
let found_dm = 0
let found_cm = 0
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
