Integrator loop gain in integrate, hold and reset, and the gm's common-mode loop in integrate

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

* Configurations 1 to 3 open the integrator at the ota outputs and stand in for the gm. Configuration 4
* puts in the real gm and opens its common-mode loop at the gm outputs. The control block sets gm_loop.
.param gm_loop=0
.if (gm_loop == 0)
* gm outputs: cascode drains, high impedance
Cgp gp 0 100f
Cgn gn 0 100f
Rgp gp vref 10meg
Rgn gn vref 10meg
.else
* gm biased as in the channel, inputs at rest on the photomultiplier termination
Iib_gm avdd ib_gm dc 20u pwl(0 0 200n 20u)
Iib_ped avdd ib_ped dc 20u pwl(0 0 200n 20u)
Vterm term 0 dc 1.7 pwl(0 0 200n 1.7)
Rtermp inp term 25
Rtermn inn term 25

* gm opened at its output pins (Tian injection), sense pins on the integrator side
Xgm avdd 0 inp inn gop gon vref ib_gm gp gn ib_ped gm
Vgzp gp gop dc 0 ac 0
Vgzn gn gon dc 0 ac 0
Igzp 0 gp dc 0 ac 0
Igzn 0 gn dc 0 ac 0

* gm node loads as in the channel: wire, and the idle half's open steering switches
* The idle half's virtual ground is held near VREF by its ota in reset.
XCw_gp gp 0 cparasitic C=120f $ the channel's estimate for the gm outputs
XCw_gn gn 0 cparasitic C=120f $ same as XCw_gp
Xidle_p1 gp vref 0 avdd avdd 0 tgate
Xidle_p2 gp vref 0 avdd avdd 0 tgate
Xidle_n1 gn vref 0 avdd avdd 0 tgate
Xidle_n2 gn vref 0 avdd avdd 0 tgate

* The gm's differential current, mostly its 65 uA pedestal, has no DC path through an integrator and would
* rail the ota. It is taken off the gm node at DC only: Cdm is raised to 1 F before the ac runs.
Bdm dm 0 v = 500 * (i(vgzp) - i(vgzn))
Rdm dm dm_dc 1k
Cdm dm_dc 0 1p $ 1 ns, follows the ramp
Gdm gn gp dm_dc 0 1m $ with Bdm, half the difference of the two output currents
.nodeset v(gop)={ns_gop} v(gon)={ns_gon} v(ib_gm)={ns_ib_gm} v(inp)={ns_inp} v(inn)={ns_inn}
.nodeset v(xgm.cp)={ns_xgm_cp} v(xgm.cn)={ns_xgm_cn} v(xgm.ep)={ns_xgm_ep} v(xgm.en)={ns_xgm_en}
.nodeset v(xgm.tail)={ns_xgm_tail} v(xgm.vcas)={ns_xgm_vcas} v(xgm.vcmg)={ns_xgm_vcmg} v(xgm.cms)={ns_xgm_cms}
.nodeset v(xgm.cmt)={ns_xgm_cmt} v(xgm.da)={ns_xgm_da} v(xgm.db)={ns_xgm_db} v(xgm.sr)={ns_xgm_sr}
.nodeset v(xgm.sp)={ns_xgm_sp} v(xgm.sn)={ns_xgm_sn} v(xgm.sfp)={ns_xgm_sfp} v(xgm.sfn)={ns_xgm_sfn}
.nodeset v(xgm.spd)={ns_xgm_spd} v(xgm.np1)={ns_xgm_np1} v(xgm.npf)={ns_xgm_npf} v(xgm.npc)={ns_xgm_npc}
.nodeset v(xgm.ncr)={ns_xgm_ncr} v(xgm.sbf)={ns_xgm_sbf} v(xgm.ibl)={ns_xgm_ibl}
.nodeset v(xgm.izl)={ns_xgm_izl} v(xgm.nzc)={ns_xgm_nzc} v(xgm.npz)={ns_xgm_npz} v(xgm.sbz)={ns_xgm_sbz}
.endif

* integrator network
Xnetwork avdd 0 gp gn vgp vgn olp oln vref steer steer_n rst rst_n t0 t0_n t1 t1_n t2 t2_n fp fn
+ integrator_network
.if (gm_loop == 0)
* integrator opened at the ota outputs (Tian injection)
* The ota's CMFB sense pins sit on the far side of the break, so the common-mode run opens the CMFB
* loop and the outer common-mode path through the network together.
Xota avdd 0 vgn vgp oap oan vref ib_int olp oln f1 f2 ota
* the control block sets the ac magnitudes and phases of each run
Vzp olp oap dc 0 ac 0
Vzn oln oan dc 0 ac 0
Izp 0 olp dc 0 ac 0
Izn 0 oln dc 0 ac 0
.nodeset v(oap)={ns_oap} v(oan)={ns_oan}
.else
* integrator closed
Xota avdd 0 vgn vgp olp oln vref ib_int olp oln f1 f2 ota
.endif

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
Xthota avdd 0 botn botp thp thn vref ib_th thp thn thf1 thf2 ota
Xthclamp avdd thf1 thf2 fold_clamp
Cmp thp 0 0.2p
Cmn thn 0 0.2p
Ibp thp 0 3u
Ibn thn 0 3u

* ramp end voltages, set by the control block
.param ns_olp=0 ns_oln=0 ns_oap=0 ns_oan=0 ns_gop=0 ns_gon=0 ns_ib_gm=0 ns_inp=0 ns_inn=0 ns_vgp=0 ns_vgn=0 ns_fp=0 ns_fn=0 ns_gp=0 ns_gn=0 ns_botp=0 ns_botn=0 ns_thp=0 ns_thn=0 ns_f1=0 ns_f2=0 ns_thf1=0 ns_thf2=0
.param ns_xota_tail=0 ns_xota_e1=0 ns_xota_e2=0 ns_xota_c1=0 ns_xota_c2=0 ns_xota_g=0 ns_xota_a1=0 ns_xota_a2=0 ns_xota_b1=0 ns_xota_b2=0 ns_xota_xq1_t=0 ns_xota_xq2_t=0
.param ns_xthota_tail=0 ns_xthota_e1=0 ns_xthota_e2=0 ns_xthota_c1=0 ns_xthota_c2=0 ns_xthota_g=0 ns_xthota_a1=0 ns_xthota_a2=0 ns_xthota_b1=0 ns_xthota_b2=0 ns_xthota_xq1_t=0 ns_xthota_xq2_t=0
.param ns_xgm_cp=0 ns_xgm_cn=0 ns_xgm_ep=0 ns_xgm_en=0 ns_xgm_tail=0 ns_xgm_vcas=0 ns_xgm_vcmg=0 ns_xgm_cms=0
.param ns_xgm_cmt=0 ns_xgm_da=0 ns_xgm_db=0 ns_xgm_sr=0 ns_xgm_sp=0 ns_xgm_sn=0 ns_xgm_sfp=0 ns_xgm_sfn=0
.param ns_xgm_spd=0 ns_xgm_np1=0 ns_xgm_npf=0 ns_xgm_npc=0 ns_xgm_ncr=0 ns_xgm_sbf=0 ns_xgm_ibl=0
.param ns_xgm_izl=0 ns_xgm_nzc=0 ns_xgm_npz=0 ns_xgm_sbz=0
.nodeset v(olp)={ns_olp} v(oln)={ns_oln}
.nodeset v(vgp)={ns_vgp} v(vgn)={ns_vgn} v(fp)={ns_fp} v(fn)={ns_fn}
.nodeset v(gp)={ns_gp} v(gn)={ns_gn} v(botp)={ns_botp} v(botn)={ns_botn}
.nodeset v(thp)={ns_thp} v(thn)={ns_thn} v(xota.tail)={ns_xota_tail} v(xota.e1)={ns_xota_e1}
.nodeset v(xota.e2)={ns_xota_e2} v(xota.c1)={ns_xota_c1} v(xota.c2)={ns_xota_c2} v(xota.g)={ns_xota_g}
.nodeset v(f1)={ns_f1} v(f2)={ns_f2} v(xota.a1)={ns_xota_a1} v(xota.a2)={ns_xota_a2}
.nodeset v(xota.b1)={ns_xota_b1} v(xota.b2)={ns_xota_b2} v(xota.xq1.t)={ns_xota_xq1_t} v(xota.xq2.t)={ns_xota_xq2_t}
.nodeset v(xthota.tail)={ns_xthota_tail} v(xthota.e1)={ns_xthota_e1} v(xthota.e2)={ns_xthota_e2} v(xthota.c1)={ns_xthota_c1}
.nodeset v(xthota.c2)={ns_xthota_c2} v(xthota.g)={ns_xthota_g} v(thf1)={ns_thf1} v(thf2)={ns_thf2}
.nodeset v(xthota.a1)={ns_xthota_a1} v(xthota.a2)={ns_xthota_a2} v(xthota.b1)={ns_xthota_b1} v(xthota.b2)={ns_xthota_b2}
.nodeset v(xthota.xq1.t)={ns_xthota_xq1_t} v(xthota.xq2.t)={ns_xthota_xq2_t}

.control
set num_threads=1
* Newton from zero volts diverges in the npn13G2 self-heating node, so each configuration first ramps
* the supplies in a transient and sets its end voltages as nodesets. The largest move of a key node
* between the ramp's end and the operating point is printed. The ramp's time step is capped at 0.2 ns,
* because the input npn at zero current stalled it at fast_hot.
set top = ( olp oln vgp vgn fp fn gp gn botp botn thp thn f1 f2 thf1 thf2 )
set otas = ( xota xthota )
set ota_nodes = ( tail e1 e2 c1 c2 g a1 a2 b1 b2 )
set gm_nodes = ( cp cn ep en tail vcas vcmg cms cmt da db sr )
set gm_nodes = ( $gm_nodes sp sn sfp sfn spd np1 npf npc ncr sbf ibl izl nzc npz sbz )
let worst_dm = 180
let worst_cm = 180
let found_dm = 0
let found_cm = 0
let worst_shift = 0
foreach config 1 2 3 4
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
  if $config = 4
    alterparam steer_on = 1
    alterparam rst_on = 0
    alterparam az_on = 1
    alterparam trk_on = 1
    alterparam flip_on = 0
    alterparam gm_loop = 1
  end

  * break and key nodes
  if $config < 4
    set sides = ( -1 1 )
    set own = ( oap oan )
    set shift_nodes = ( olp oln vgp vgn xota.tail xthota.tail )
    set vsource_p = vzp
    set vsource_n = vzn
    set isource_p = izp
    set isource_n = izn
    set load_p = olp
    set load_n = oln
    set drive_p = oap
    set drive_n = oan
  else
    set sides = ( 1 )
    set own = ( gop gon ib_gm inp inn )
    set shift_nodes = ( olp oln vgp vgn gp gn xgm.vcmg xota.tail xthota.tail )
    set vsource_p = vgzp
    set vsource_n = vgzn
    set isource_p = igzp
    set isource_n = igzn
    set load_p = gp
    set load_n = gn
    set drive_p = gop
    set drive_n = gon
  end

  * ramp from zero
  * A uic transient starts from the nodeset values, so those left by the previous configuration are cleared.
  foreach node $top $own
    alterparam ns_$node = 0
  end
  foreach cell $otas
    foreach name $ota_nodes
      alterparam ns_{$cell}_$name = 0
    end
    foreach device xq1 xq2
      alterparam ns_{$cell}_{$device}_t = 0
    end
  end
  foreach name $gm_nodes
    alterparam ns_xgm_$name = 0
  end
  reset
  tran 0.5n 1.5u 0 0.2n uic
  set ramp = $curplot
  let last = length(time) - 1
  foreach node $top $own
    let end = v($node)[last]
    alterparam ns_$node = $&end
  end
  foreach cell $otas
    foreach name $ota_nodes
      set node = {$cell}.{$name}
      let end = v($node)[last]
      alterparam ns_{$cell}_$name = $&end
    end
    foreach device xq1 xq2
      set node = {$cell}.{$device}.t
      let end = v($node)[last]
      alterparam ns_{$cell}_{$device}_t = $&end
    end
  end
  if $config = 4
    foreach name $gm_nodes
      set node = xgm.{$name}
      let end = v($node)[last]
      alterparam ns_xgm_$name = $&end
    end
  end

  * operating point
  * With the gm in, Newton from the ramp's end values lands in NaN in an npn's self-heating node and every
  * fallback fails, with some join resistances and not with others. The gm's configuration therefore takes its
  * operating point and its loop gain with self-heating off in every npn13G2: the ramp ends 0.16 K above
  * ambient, and with the 330 ohm join, where both converge, the loop gain gave the same ugf and phase margin
  * to four digits with and without it. It is the last configuration, so the others keep self-heating.
  if $config = 4
    alterparam npn13G2 selft = 0
  end
  reset
  op
  let shift = 0
  foreach node $shift_nodes
    let diff = abs(v($node) - {$ramp}.v($node)[{$ramp}.last])
    if diff > shift
      let shift = diff
    end
  end
  let shift_mv = 1000 * shift
  echo "configuration $config: operating point minus ramp end at most $&shift_mv mV"
  if shift_mv > worst_shift
    let worst_shift = shift_mv
  end

  * loop gain
  if $config = 4
    alter @cdm[capacitance] = 1
  end
  foreach side $sides
    if $side < 0
      alter @{$vsource_n}[acphase] = 180
      alter @{$isource_n}[acphase] = 180
    else
      alter @{$vsource_n}[acphase] = 0
      alter @{$isource_n}[acphase] = 0
    end
    alter @{$vsource_p}[acmag] = 1
    alter @{$vsource_n}[acmag] = 1
    alter @{$isource_p}[acmag] = 0
    alter @{$isource_n}[acmag] = 0
    ac dec 20 10k 10G
    set vrun = $curplot
    alter @{$vsource_p}[acmag] = 0
    alter @{$vsource_n}[acmag] = 0
    alter @{$isource_p}[acmag] = 1
    alter @{$isource_n}[acmag] = 1
    ac dec 20 10k 10G
    set irun = $curplot
    let sign = $side
    let tv = -({$vrun}.v($drive_p) + sign * {$vrun}.v($drive_n)) / ({$vrun}.v($load_p) + sign * {$vrun}.v($load_n))
    let io = {$irun}.i($vsource_p) + sign * {$irun}.i($vsource_n)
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
