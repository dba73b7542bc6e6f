* bbpd_meta: the detector's regeneration (blocks/bbpd.sp): clock-to-q against the input's distance from
* the trip point, for the fit t_cq = t0 + tau ln(T0 / dt) (egal/meta.py). Not a sign-off bench.
*
* The circuit is benches/bbpd_check.sp's: clk and d from clean sources through 100 ohm, 20 ps 20-80% edges,
* 312.5 MHz; q and qb each drive a kit BUFx2_ASAP7_75t_R and 2.0 fF of wire; two clk cycles a run, the first
* setting the previous decision (prev = +100 ps: q = 1 before; -100 ps: q = 0 before), the second sampling
* d at dly after clk (50% points of the sources).
*   1. Trip point for each previous decision: a bisection of dly over [-6, +6] ps in 30 counted steps
*      (12 ps / 2^30, some 1e-8 ps), the decision read as q at the next falling clk edge (bbpd_check.sp's).
*   2. For each previous decision and each side of its trip point, d at trip +- dt, dt = 1, 0.3, 0.1 ... 1e-7
*      ps: side flip, the decision that changes q (after q = 0, d later than the trip point); side hold, the
*      decision that keeps it. Each point prints tcq, from clk 50% to q's last 50% crossing after the
*      sampling edge (0 when q never left its level), and q's final level. Near a tie the StrongARM's
*      outputs both sag and the SR latch can flip before the StrongARM has decided: on the flip side q then
*      settles early, on the hold side q turns over and comes back when the StrongARM decides, so tcq is the
*      time at which the output is final. The run goes on 600 ps past the falling edge (the StrongARM's
*      precharge, which leaves q to the SR latch): a point whose q is not within 10% of a rail by then, or
*      crossed within 50 ps of the end, is unresolved, is printed as such and ends that side's sweep.
* Lines: "meta_trip hist=H trip_ps=X", "meta_point hist=H side=S dt_ps=X tcq_ps=Y final=F",
* "meta_unresolved hist=H side=S dt_ps=X" and "meta_done" at the end (egal/meta.py reads them; a run without
* meta_done is a failed run).
* Trap integration, 0.25 ps maximum step, as bbpd_check.sp. One ngspice thread; run from the project
* root (or a folder with blocks/ beside it): ngspice -b benches/bbpd_meta.sp
*
* Corner: the three lines below are slow (7nm_SS.pm, vdd 0.665, res_scale = cap_scale = 1.2, 105 C).
* Typical: 7nm_TT.pm, vdd=0.7 res_scale=1 cap_scale=1, temp=25.
* The deck needs a .spiceinit with set num_threads=1, set ng_nomodcheck and the bsimcmg osdi line.
*
* The kit's BUFx2_ASAP7_75t_R is copied at the end as in benches/bbpd_check.sp (ASAP7 7.5-track R
* standard-cell netlist, BSD 3-clause, Clark, Vashishtha, Arizona State University), with only these
* changes: M -> NM instance names, W= and the $-annotations dropped, 1e-5 ohm shorts set to 1e-3 ohm.
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1 avt_mv_um=1.2
.options temp=105
.include blocks/bbpd.sp
.options method=trap
.param trc=33.3p trd=33.3p per=3.2n tc1=0.4n dly=0 prev=100p
.param t1={tc1+prev-trd/2} t2={tc1+per+dly-trd/2}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tc1-trc/2} {trc} {trc} {per/2-trc} {per})
Rclk clks clk 100
Vd ds 0 PWL(0 0 {t1} 0 {t1+trd} {vdd} {t1+per/2} {vdd} {t1+per/2+trd} 0 {t2} 0 {t2+trd} {vdd})
Rd ds d 100
Xdut clk d q qb vddb 0 bbpd
Xlq 0 vdd q yq BUFx2_ASAP7_75t_R
Xlqb 0 vdd qb yqb BUFx2_ASAP7_75t_R
Cwq q 0 {2f*wire_scale*cap_scale}
Cwqb qb 0 {2f*wire_scale*cap_scale}
.tran 0.25p 5.9n 0 0.25p
.save v(q) v(qb) v(clk) v(d) v(vdd) i(vddb)
.control
let trip1 = 0
let trip0 = 0
* ---- 1. trip point for each previous decision ---------------------------------------------------
foreach pv 100e-12 -100e-12
  alterparam prev = $pv
  let lo = -6e-12
  let hi = 6e-12
  let n = 0
  while n < 30
    let mid = (lo + hi)/2
    alterparam dly = $&mid
    reset
    run
    let vhalf = v(vdd)[0]/2
    set vhs = "$&vhalf"
    meas tran tcs when v(clk)=$vhs rise=2
    let tdec = tcs + 1.6e-9
    meas tran qs find v(q) at=$&tdec
    let qhi = qs gt vhalf
    set qh = "$&qhi"
    setplot const
    destroy all
    if $qh = 1
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let tr = (lo + hi)/2
  let x = tr*1e12
  if $pv gt 0
    let trip1 = tr
    echo "meta_trip hist=1 trip_ps=$&x"
  else
    let trip0 = tr
    echo "meta_trip hist=0 trip_ps=$&x"
  end
end
* ---- 2. the output's settling against dt, each history, each side -------------------------------
* side flip: the decision differs from the previous one (after q = 0, d at trip + dt); side hold: it is
* the previous one (after q = 0, d at trip - dt). tcq: clk 50% to q's last 50% crossing after the edge
* (0: q never left its level); final: q's level at the end, 1 or 0; unresolved: q not within 10% of a rail
* at the end (600 ps after the falling edge), or its last crossing within 50 ps of the end.
foreach h 0 1
  foreach sd 0 1
    if $sd = 0
      set sname = flip
    else
      set sname = hold
    end
    if $h = 0
      alterparam prev = -100e-12
      let base = trip0
      let sg = 1
    else
      alterparam prev = 100e-12
      let base = trip1
      let sg = -1
    end
    if $sd = 1
      let sg = -sg
    end
    let going = 1
    foreach dt 1 0.3 0.1 0.03 0.01 3e-3 1e-3 3e-4 1e-4 3e-5 1e-5 3e-6 1e-6 3e-7 1e-7
      if going = 1
        let dl = base + sg*$dt*1e-12
        alterparam dly = $&dl
        reset
        run
        let vdv = v(vdd)[0]
        let vhalf = vdv/2
        set vhs = "$&vhalf"
        meas tran tcs when v(clk)=$vhs rise=2
        let tend = tcs + 2.2e-9
        meas tran qe find v(q) at=$&tend
        let tql = 0
        meas tran tql when v(q)=$vhs td=3.55n cross=LAST
        let atrail = (qe gt 0.9*vdv) + (qe lt 0.1*vdv)
        let late = tql gt (tend - 50e-12)
        let fin = qe gt vhalf
        let tcq = 0
        if tql gt 0
          let tcq = (tql - tcs)*1e12
        end
        set rl = "$&atrail"
        set lt = "$&late"
        set fs = "$&fin"
        set tcqs = "$&tcq"
        setplot const
        destroy all
        if ($rl = 0) or ($lt = 1)
          echo "meta_unresolved hist=$h side=$sname dt_ps=$dt"
          let going = 0
        else
          echo "meta_point hist=$h side=$sname dt_ps=$dt tcq_ps=$tcqs final=$fs"
        end
      end
    end
  end
end
echo "meta_done"
.endc


* ---- kit cell: BUFx2_ASAP7_75t_R (ASAP7 7.5-track R standard-cell netlist, BSD 3-clause), adapted as stated above ----
.subckt PM_BUFx2_ASAP7_75t_R%Y vss 23 16 17 30 31 8 11 12 13 1 2 7
c1 1 vss 0.00900524f
c2 2 vss 0.00908327f
c3 7 vss 0.00552144f
c4 8 vss 0.00550348f
c5 9 vss 0.00325094f
c6 10 vss 0.00325521f
c7 11 vss 0.00918994f
c8 12 vss 0.00918994f
c9 13 vss 0.0103772f
r1 31 29 0.0308642
r2 2 29 0.179012
r3 8 2 0.179012
r4 30 8 0.0308642
r5 2 26 19.3796
r6 26 27 5.82974
r7 12 27 7.34548
r8 10 24 9.19421
r9 10 12 4.06404
r10 23 24 8.86121
r11 23 22 0.699569
r12 21 22 2.68168
r13 13 21 11.5429
r14 9 20 4.06404
r15 9 13 9.89378
r16 19 20 7.34548
r17 18 19 5.82974
r18 11 18 3.03147
r19 1 18 19.3796
r20 17 15 0.0308642
r21 1 15 0.179012
r22 7 1 0.179012
r23 16 7 0.0308642
.ends

.subckt PM_BUFx2_ASAP7_75t_R%A vss 22 10 16 3 4 6 1
c1 1 vss 0.00474992f
c2 3 vss 0.109842f
c3 4 vss 0.00346621f
c4 5 vss 0.00122413f
c5 6 vss 0.00346621f
c6 7 vss 0.00345316f
c7 8 vss 0.00345316f
c8 9 vss 0.00117213f
r1 6 8 6.16517
r2 4 7 6.16517
r3 5 9 3.1337
r4 5 7 6.16517
r5 5 8 6.16517
r6 22 9 4.31401
r7 22 20 19.3796
r8 1 18 2.6116
r9 1 20 4.98695
r10 16 15 14.6259
r11 14 15 7.31297
r12 13 14 5.79936
r13 13 18 6.27904
r14 12 13 5.79936
r15 11 12 7.31297
r16 10 11 14.6259
r17 10 3 10.0341
.ends

.subckt PM_BUFx2_ASAP7_75t_R%4 vss 23 27 40 44 55 57 5 6 20 21 11 16 18 19 13
+ 14 1 2 15 17 22 12
c1 1 vss 0.00357656f
c2 2 vss 0.00439922f
c3 5 vss 0.0086176f
c4 6 vss 0.0086176f
c5 11 vss 0.0982728f
c6 12 vss 0.0830379f
c7 13 vss 0.0367705f
c8 14 vss 0.0369506f
c9 15 vss 0.00279504f
c10 16 vss 0.000189045f
c11 17 vss 0.00279504f
c12 18 vss 0.00650048f
c13 19 vss 0.00650048f
c14 20 vss 0.00309136f
c15 21 vss 0.00309136f
c16 22 vss 0.00182386f
r1 57 56 0.0462963
r2 14 56 0.231482
r3 55 54 0.0462963
r4 13 54 0.231482
r5 6 53 19.3796
r6 5 49 19.3796
r7 50 51 2.09871
r8 50 53 2.09871
r9 19 51 4.5472
r10 46 47 2.09871
r11 46 49 2.09871
r12 18 47 4.5472
r13 17 37 2.5483
r14 17 19 3.83085
r15 15 35 2.5483
r16 15 18 3.83085
r17 44 43 14.6259
r18 42 43 2.7211
r19 40 41 14.6259
r20 38 41 2.7211
r21 12 38 5.79936
r22 12 42 5.79936
r23 36 37 4.19742
r24 21 36 7.34548
r25 34 35 4.19742
r26 20 34 7.34548
r27 2 32 19.3796
r28 2 12 10.4265
r29 16 22 1.61797
r30 16 20 6.16517
r31 16 21 6.16517
r32 31 32 6.17953
r33 30 31 4.19742
r34 29 30 2.2153
r35 22 29 2.79828
r36 1 25 10.4265
r37 1 29 19.3796
r38 27 26 16.4967
r39 25 26 6.6497
r40 24 25 6.6497
r41 23 24 16.4967
r42 23 11 14.6259
r43 6 14 1e-3
r44 5 13 1e-3
.ends

*
.subckt BUFx2_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* VDD VDD
* A A
* Y Y
*
*

NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM3 VDD N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=2
NM4 N_M4_d N_M4_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM5 N_M5_d N_M5_g VDD VDD pmos_rvt L=2e-08 nfin=3

x_PM_BUFx2_ASAP7_75t_R%Y vss Y N_M1_d N_M2_d N_M4_d N_M5_d N_Y_8 N_Y_11 N_Y_12
+ N_Y_13 N_Y_1 N_Y_2 N_Y_7 PM_BUFx2_ASAP7_75t_R%Y
cc_1 N_Y_8 N_4_11 0.0272351f
cc_2 N_Y_8 N_4_20 0.000986935f
cc_3 N_Y_8 N_4_21 0.000986935f
cc_4 N_Y_8 N_4_1 0.00137717f
cc_5 N_Y_8 N_4_2 0.00149005f
cc_6 N_Y_11 N_4_15 0.0016779f
cc_7 N_Y_12 N_4_17 0.0016779f
cc_8 N_Y_13 N_4_22 0.00174561f
cc_9 N_Y_1 N_4_11 0.00193056f
cc_10 N_Y_2 N_4_11 0.00193056f
cc_11 N_Y_1 N_4_22 0.0020869f
cc_12 N_Y_7 N_4_11 0.0106046f
cc_13 N_Y_7 N_4_12 0.0188248f
cc_14 N_Y_8 N_4_12 0.0708374f
x_PM_BUFx2_ASAP7_75t_R%A vss A N_M0_g N_M3_g N_A_3 N_A_4 N_A_6 N_A_1
+ PM_BUFx2_ASAP7_75t_R%A
x_PM_BUFx2_ASAP7_75t_R%4 vss N_M1_g N_M4_g N_M2_g N_M5_g N_M0_s N_M3_s N_4_5
+ N_4_6 N_4_20 N_4_21 N_4_11 N_4_16 N_4_18 N_4_19 N_4_13 N_4_14 N_4_1 N_4_2
+ N_4_15 N_4_17 N_4_22 N_4_12 PM_BUFx2_ASAP7_75t_R%4
cc_15 N_4_5 N_A_3 0.00287445f
cc_16 N_4_6 N_A_3 0.00407726f
cc_17 N_4_20 N_A_3 0.00103593f
cc_18 N_4_21 N_A_3 0.00103593f
cc_19 N_4_11 N_A_3 0.00155507f
cc_20 N_4_16 N_A_3 0.00182555f
cc_21 N_4_18 N_A_4 0.003412f
cc_22 N_4_19 N_A_6 0.003412f
cc_23 N_4_13 N_A_3 0.0147093f
cc_24 N_4_14 N_A_1 0.00416619f
cc_25 N_4_14 N_A_3 0.0536214f

.ends
.end
