* dff_meta: regeneration of the kit's falling-edge flop DFFLQNx1_ASAP7_75t_R, the cell that the logic's flow
* maps the capture flop of early onto (rtl/egal_ctrl.sv, early_q): clock-to-QN against D's distance from the
* flop's trip point, for the fit t_cq = t0 + tau ln(T0 / dt) (egal/meta.py). Not a sign-off bench.
*
* CLK and D come from clean sources through 100 ohm with 20 ps 20-80% edges (linear 0-100% ramps of
* 33.3 ps), as in benches/bbpd_check.sp; the clock is 312.5 MHz and falls at 0.4 ns (D low: QN = 1) and at
* 3.6 ns, the edge under test. QN drives the input of a kit BUFx2_ASAP7_75t_R and 2.0 fF of wire. D rises
* once, its 50% point dly after the 50% point of the falling CLK edge under test (dly < 0: before it).
*   1. Trip point: a bisection of dly over [-100, +100] ps in 36 counted steps (200 ps / 2^36, some
*      3e-9 ps), the decision read as QN at the next rising CLK edge (1.6 ns after the falling edge: the
*      half period that the capture flop has at most).
*   2. D at trip - dt (side take: D earlier, the flop takes 1, QN falls) and at trip + dt (side miss: the
*      flop keeps 0), dt = 1, 0.3, 0.1 ... 1e-8 ps. Each point prints tcq, from CLK 50% to QN's last 50%
*      crossing after the edge (0 when QN never left its level), and the level taken. A point whose QN is
*      not within 10% of a rail at the next rising edge, or crossed within 50 ps of it, is unresolved, is
*      printed as such and ends that side's sweep.
* Lines: "meta_trip hist=0 trip_ps=X", "meta_point hist=0 side=S dt_ps=X tcq_ps=Y final=F",
* "meta_unresolved hist=0 side=S dt_ps=X", and "meta_done" at the end (egal/meta.py reads them).
* Trap integration, 0.25 ps maximum step. One ngspice thread; run from any folder: ngspice -b
* benches/dff_meta.sp
*
* Corner: the three lines below are slow (7nm_SS.pm, vdd 0.665, res_scale = cap_scale = 1.2, 105 C), as
* benches/bbpd_check.sp's header gives it. Typical: 7nm_TT.pm, vdd=0.7 res_scale=1 cap_scale=1, temp=25.
* The deck needs a .spiceinit with set num_threads=1, set ng_nomodcheck and the bsimcmg osdi line.
*
* The kit's standard-cell SPICE cannot be .include'd as it stands here (benches/bbpd_check.sp's header
* says why), so the kit's DFFLQNx1_ASAP7_75t_R and BUFx2_ASAP7_75t_R, from the ASAP7 7.5-track R
* standard-cell netlist (BSD 3-clause, Clark, Vashishtha, Arizona State University), are copied at the end
* of this deck with only these changes: M -> NM instance names, W= and the $-annotations dropped, 1e-5 ohm
* shorts set to 1e-3 ohm.
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.param vdd=0.665 res_scale=1.2 cap_scale=1.2 wire_scale=1
.options temp=105
.options method=trap
.param trc=33.3p trd=33.3p per=3.2n tf1=0.4n dly=0
.param tf2={tf1+per} td={tf2+dly-trd/2}
Vdd vdd 0 {vdd}
* CLK high from 0, falling at tf1 and tf2 (50% points), rising at tf1 + per/2
Vclk clks 0 PULSE({vdd} 0 {tf1-trc/2} {trc} {trc} {per/2-trc} {per})
Rclk clks clk 100
Vd ds 0 PWL(0 0 {td} 0 {td+trd} {vdd})
Rd ds d 100
Xdut 0 vdd clk d qn DFFLQNx1_ASAP7_75t_R
Xl 0 vdd qn yl BUFx2_ASAP7_75t_R
Cw qn 0 {2f*wire_scale*cap_scale}
.tran 0.25p 5.3n 0 0.25p
.save v(qn) v(clk) v(d) v(vdd)
.control
let trip = 0
* ---- 1. trip point --------------------------------------------------------------------------------
let lo = -100e-12
let hi = 100e-12
let n = 0
while n < 36
  let mid = (lo + hi)/2
  alterparam dly = $&mid
  reset
  run
  let vhalf = v(vdd)[0]/2
  set vhs = "$&vhalf"
  meas tran tcs when v(clk)=$vhs fall=2
  let tdec = tcs + 1.6e-9
  meas tran qs find v(qn) at=$&tdec
  let took1 = qs lt vhalf
  set t1 = "$&took1"
  setplot const
  destroy all
  if $t1 = 1
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let trip = (lo + hi)/2
let x = trip*1e12
echo "meta_trip hist=0 trip_ps=$&x"
* ---- 2. the output's settling against dt, each side ---------------------------------------------
* side take: D earlier than the trip point by dt (the flop takes 1, QN falls); side miss: D later by dt
* (the flop keeps 0). tcq: CLK 50% to QN's last 50% crossing after the edge (0: QN never left its level);
* final: the level taken (1: QN low); unresolved: QN not within 10% of a rail at the next rising edge, or
* its last crossing within 50 ps of it.
foreach sd 0 1
  if $sd = 0
    set sname = take
    let sg = -1
  else
    set sname = miss
    let sg = 1
  end
  let going = 1
  foreach dt 1 0.3 0.1 0.03 0.01 3e-3 1e-3 3e-4 1e-4 3e-5 1e-5 3e-6 1e-6 3e-7 1e-7 3e-8 1e-8
    if going = 1
      let dl = trip + sg*$dt*1e-12
      alterparam dly = $&dl
      reset
      run
      let vdv = v(vdd)[0]
      let vhalf = vdv/2
      set vhs = "$&vhalf"
      meas tran tcs when v(clk)=$vhs fall=2
      let tend = tcs + 1.6e-9
      meas tran qe find v(qn) at=$&tend
      let tql = 0
      meas tran tql when v(qn)=$vhs td=3.55n cross=LAST
      let atrail = (qe gt 0.9*vdv) + (qe lt 0.1*vdv)
      let late = tql gt (tend - 50e-12)
      let fin = qe lt vhalf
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
        echo "meta_unresolved hist=0 side=$sname dt_ps=$dt"
        let going = 0
      else
        echo "meta_point hist=0 side=$sname dt_ps=$dt tcq_ps=$tcqs final=$fs"
      end
    end
  end
end
echo "meta_done"
.endc

* ---- kit cells: DFFLQNx1_ASAP7_75t_R and BUFx2_ASAP7_75t_R (ASAP7 7.5-track R standard-cell netlist, BSD 3-clause), adapted as stated above ----
.subckt PM_DFFLQNx1_ASAP7_75t_R%CLK vss 18 9 15 3 7 1 8 4 5 6
c1 1 vss 0.00387049f
c2 3 vss 0.0688328f
c3 4 vss 0.0025202f
c4 5 vss 0.00221198f
c5 6 vss 0.00127623f
c6 7 vss 0.00416006f
c7 8 vss 0.00395463f
r1 8 24 3.22357
r2 7 22 3.22357
r3 23 24 0.502848
r4 5 20 2.6406
r5 5 23 0.502848
r6 21 22 0.502848
r7 4 17 1.76614
r8 4 21 0.502848
r9 18 19 0.874462
r10 18 17 1.57403
r11 6 19 2.85657
r12 6 20 4.43061
r13 1 12 10.4265
r14 1 6 19.3796
r15 15 14 14.6259
r16 13 14 7.31297
r17 12 13 5.79936
r18 11 12 5.79936
r19 10 11 7.31297
r20 9 10 14.6259
r21 9 3 10.0341
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%15 vss 2 3 1
c1 1 vss 0.000540312f
r1 2 1 0.62963
r2 3 1 0.62963
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%13 vss 7 12 5 1 4
c1 1 vss 0.00590971f
c2 4 vss 0.00165179f
c3 5 vss 0.00205205f
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 9.64198
r4 8 9 7.05511
r5 1 8 8.7013
r6 4 1 0.462963
r7 7 4 0.0925926
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%16 vss 2 3 1
c1 1 vss 0.000763154f
r1 2 1 0.209877
r2 3 1 0.209877
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%8 vss 21 25 51 54 60 63 10 18 13 3 19 16 11 1
+ 20 4 12 17 9 14 15
c1 1 vss 0.000240625f
c2 3 vss 0.00466138f
c3 4 vss 0.0047363f
c4 9 vss 0.0386545f
c5 10 vss 0.00194739f
c6 11 vss 0.00031642f
c7 12 vss 0.00203508f
c8 13 vss 0.000384626f
c9 14 vss 0.0059446f
c10 15 vss 1.30905e-20
c11 16 vss 0.00259764f
c12 17 vss 0.00692084f
c13 18 vss 0.00124841f
c14 19 vss 0.000656561f
c15 20 vss 0.000780666f
r1 13 3 0.231482
r2 63 62 0.0925926
r3 61 62 0.166667
r4 3 61 0.444445
r5 12 3 0.462963
r6 60 12 0.0925926
r7 3 48 19.3796
r8 11 42 0.231482
r9 54 53 0.0925926
r10 52 53 0.166667
r11 42 52 0.444445
r12 10 42 0.462963
r13 51 10 0.0925926
r14 48 49 3.14806
r15 46 49 3.14806
r16 45 46 2.56509
r17 17 45 4.19742
r18 4 40 19.3796
r19 4 42 16.5033
r20 16 38 3.01468
r21 16 17 4.18063
r22 40 41 3.14806
r23 14 35 5.11582
r24 14 41 1.96775
r25 37 38 6.7625
r26 36 37 4.43061
r27 19 36 3.14806
r28 34 35 6.29612
r29 33 34 2.91487
r30 18 33 2.68168
r31 15 31 4.18306
r32 15 18 2.78392
r33 15 19 3.83327
r34 30 31 4.19742
r35 29 30 3.03147
r36 20 28 6.29612
r37 20 29 6.29612
r38 27 28 19.3796
r39 1 23 5.58398
r40 1 27 6.79332
r41 25 24 17.177
r42 23 24 16.6923
r43 22 23 15.1617
r44 21 22 15.6464
r45 21 9 5.44221
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%17 vss 2 3 1
c1 1 vss 0.000559311f
r1 2 1 0.62963
r2 3 1 0.62963
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%4 vss 41 47 95 104 108 113 116 118 23 24 26 9
+ 27 8 33 21 22 31 1 30 32 36 28 16 34 2 17 4 5 35 10 3 20 18 19
c1 1 vss 0.00239114f
c2 2 vss 0.000504511f
c3 3 vss 7.75207e-20
c4 4 vss 4.35097e-20
c5 5 vss 0.00088554f
c6 8 vss 0.0082986f
c7 9 vss 0.00821923f
c8 10 vss 0.00457598f
c9 16 vss 0.0708112f
c10 17 vss 0.00802326f
c11 18 vss 0.00663012f
c12 19 vss 0.00614701f
c13 20 vss 0.007362f
c14 21 vss 0.0329162f
c15 22 vss 0.0329825f
c16 23 vss 0.00428381f
c17 24 vss 0.00331015f
c18 25 vss 0.00410053f
c19 26 vss 0.00146407f
c20 27 vss 0.000716168f
c21 28 vss 0.0122199f
c22 29 vss 0.00257724f
c23 30 vss 0.0049999f
c24 31 vss 0.00396037f
c25 32 vss 0.00135743f
c26 33 vss 0.000508196f
c27 34 vss 0.00133449f
c28 35 vss 0.00148936f
c29 36 vss 0.0327374f
r1 118 117 0.0462963
r2 22 117 0.231482
r3 116 115 0.0462963
r4 21 115 0.231482
r5 9 101 19.3796
r6 8 98 19.3796
r7 113 112 8.84359
r8 20 112 8.89461
r9 108 109 23.4695
r10 19 109 23.5205
r11 104 105 23.4695
r12 18 105 23.5205
r13 100 101 2.09871
r14 31 100 2.3319
r15 97 98 2.09871
r16 30 97 2.3319
r17 5 92 2.78395
r18 5 20 7.42683
r19 4 87 10.3807
r20 4 19 7.42683
r21 3 83 2.78395
r22 3 18 7.42683
r23 95 94 16.4967
r24 17 94 6.6497
r25 25 79 3.36447
r26 25 31 2.5483
r27 23 78 3.36447
r28 23 30 2.5483
r29 91 92 4.8113
r30 90 91 10.8887
r31 89 90 13.6742
r32 88 89 13.6742
r33 87 88 13.6742
r34 86 87 13.6742
r35 85 86 13.6742
r36 84 85 13.6742
r37 82 83 10.3823
r38 81 84 7.59679
r39 80 81 6.07743
r40 10 80 6.07743
r41 10 82 11.9016
r42 2 72 19.3796
r43 2 17 10.4265
r44 29 79 3.14806
r45 77 78 7.11229
r46 76 77 10.9599
r47 28 76 8.62802
r48 74 80 19.3796
r49 35 74 3.84763
r50 72 73 4.78039
r51 34 70 3.61444
r52 34 73 4.19742
r53 67 68 1.90199
r54 24 67 0.9184
r55 24 28 2.63085
r56 24 29 0.998523
r57 65 74 19.5347
r58 64 65 18.8884
r59 63 64 18.8884
r60 63 70 19.5347
r61 62 63 15.2739
r62 61 62 20.2875
r63 60 61 9.211
r64 59 60 14.691
r65 58 59 14.691
r66 58 68 19.5347
r67 36 58 2.68168
r68 55 56 3.49785
r69 55 60 19.5347
r70 26 53 2.78392
r71 26 56 2.31754
r72 33 53 4.19742
r73 27 52 4.18063
r74 27 33 2.78149
r75 51 52 4.08082
r76 50 51 0.46638
r77 49 50 2.2153
r78 32 49 2.68168
r79 1 44 10.4265
r80 1 49 19.3796
r81 47 46 14.6259
r82 45 46 7.31297
r83 44 45 5.79936
r84 43 44 5.79936
r85 42 43 7.31297
r86 41 42 14.6259
r87 41 16 10.0341
r88 9 22 1e-3
r89 8 21 1e-3
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%6 vss 26 30 61 64 67 69 5 6 18 17 14 12 16 13
+ 22 2 11 21 20 19 1 15
c1 1 vss 0.000299918f
c2 2 vss 0.000515217f
c3 5 vss 0.00775608f
c4 6 vss 0.00754606f
c5 11 vss 0.0074763f
c6 12 vss 0.00770285f
c7 13 vss 0.0325338f
c8 14 vss 0.0326011f
c9 15 vss 0.00308672f
c10 16 vss 0.0028145f
c11 17 vss 0.00936644f
c12 18 vss 0.00834759f
c13 19 vss 0.00725362f
c14 20 vss 0.000665346f
c15 21 vss 0.00199104f
c16 22 vss 0.0193025f
r1 14 6 0.231482
r2 69 14 0.0462963
r3 13 5 0.231482
r4 67 13 0.0462963
r5 6 58 19.3796
r6 5 55 19.3796
r7 64 63 16.4967
r8 61 62 16.4967
r9 12 62 15.8334
r10 12 63 15.8334
r11 58 59 5.24677
r12 18 59 7.34548
r13 55 56 5.24677
r14 17 56 7.34548
r15 2 50 19.3796
r16 2 12 6.54019
r17 16 49 3.36447
r18 16 18 4.64701
r19 15 46 3.36447
r20 15 17 4.64701
r21 21 50 7.34548
r22 48 49 3.14806
r23 47 48 2.3319
r24 45 46 7.11229
r25 44 45 6.52931
r26 43 47 4.19742
r27 42 43 4.19742
r28 19 42 4.19742
r29 19 44 4.43061
r30 40 50 19.5347
r31 39 40 18.3054
r32 38 39 29.3819
r33 37 38 15.2739
r34 36 37 18.8884
r35 35 36 18.8884
r36 35 42 19.5347
r37 22 35 2.68168
r38 33 37 19.5347
r39 20 33 6.52931
r40 1 28 9.2451
r41 1 33 19.3796
r42 30 29 16.4967
r43 28 29 15.8334
r44 27 28 6.6497
r45 26 27 16.4967
r46 26 11 14.6259
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%7 vss 20 24 44 45 50 52 3 1 4 12 13 17 19 11 10
+ 18 14 16
c1 1 vss 0.00215702f
c2 3 vss 0.004598f
c3 4 vss 0.00838629f
c4 10 vss 0.0523752f
c5 11 vss 0.00397223f
c6 12 vss 0.00374259f
c7 13 vss 0.00335085f
c8 14 vss 0.000534789f
c9 15 vss 0.00263742f
c10 16 vss 0.00224061f
c11 17 vss 0.00401339f
c12 18 vss 0.00320667f
c13 19 vss 0.00165169f
r1 52 51 0.0925926
r2 13 51 0.462963
r3 12 4 0.462963
r4 50 12 0.0925926
r5 47 13 12.6992
r6 4 47 12.6992
r7 4 17 19.3796
r8 45 43 0.0925926
r9 3 43 0.537037
r10 11 3 0.537037
r11 44 11 0.0925926
r12 15 39 3.01468
r13 15 17 4.06404
r14 3 18 19.3796
r15 38 39 6.7625
r16 37 38 4.43061
r17 36 37 3.14806
r18 35 36 5.01358
r19 19 32 3.60008
r20 19 35 4.78039
r21 18 33 4.19742
r22 31 32 1.96775
r23 14 30 1.38478
r24 14 31 1.96775
r25 14 33 3.01711
r26 29 30 7.34548
r27 28 29 8.97781
r28 16 28 3.03147
r29 1 22 6.54019
r30 1 28 19.3796
r31 24 23 24.1498
r32 22 23 23.4865
r33 21 22 8.18032
r34 20 21 8.84359
r35 20 10 5.44221
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%9 vss 19 23 35 44 9 10 13 18 4 3 1 17 12 15 16
+ 11
c1 1 vss 0.00162888f
c2 3 vss 0.00643634f
c3 4 vss 0.00666391f
c4 9 vss 0.0414017f
c5 10 vss 0.0187298f
c6 11 vss 0.0188564f
c7 12 vss 0.00283307f
c8 13 vss 0.00299594f
c9 14 vss 0.00300552f
c10 15 vss 0.00212562f
c11 16 vss 0.0139244f
c12 17 vss 0.009183f
c13 18 vss 0.00715161f
r1 11 4 0.462963
r2 44 11 0.0925926
r3 4 41 19.3796
r4 41 42 5.24677
r5 17 42 7.34548
r6 14 39 6.74572
r7 14 17 4.64701
r8 38 39 6.7625
r9 37 38 6.29612
r10 36 37 8.97781
r11 18 36 8.39483
r12 10 3 0.462963
r13 35 10 0.0925926
r14 13 33 4.64701
r15 13 18 5.69636
r16 3 31 19.3796
r17 32 33 6.29612
r18 31 32 6.29612
r19 30 31 6.29612
r20 16 30 6.29612
r21 12 15 6.39593
r22 12 16 4.64701
r23 15 27 8.04505
r24 1 21 6.4735
r25 1 27 19.3796
r26 23 22 21.4287
r27 21 22 20.944
r28 20 21 10.9099
r29 19 20 11.3946
r30 19 9 5.44221
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%QN vss 19 13 25 2 8 1 7 11
c1 1 vss 0.00862681f
c2 2 vss 0.00863863f
c3 7 vss 0.0384229f
c4 8 vss 0.0384362f
c5 9 vss 0.00598682f
c6 10 vss 0.00601905f
c7 11 vss 0.00513986f
r1 8 2 0.154321
r2 25 8 0.0308642
r3 2 22 19.3796
r4 22 23 3.14806
r5 10 20 1.09329
r6 10 23 1.96775
r7 19 20 0.291487
r8 19 18 6.58761
r9 17 18 15.4488
r10 11 16 6.16517
r11 11 17 14.2246
r12 15 16 1.96775
r13 14 15 3.14806
r14 9 14 2.68168
r15 1 14 19.3796
r16 7 1 0.154321
r17 13 7 0.0308642
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%14 vss 7 12 1 4 5
c1 1 vss 0.00632332f
c2 4 vss 0.00175233f
c3 5 vss 0.00218784f
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 8.23096
r4 8 9 7.05511
r5 1 8 10.1123
r6 4 1 0.462963
r7 7 4 0.0925926
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%10 vss 31 37 67 68 71 75 79 80 14 15 6 13 23 21
+ 22 5 17 20 18 19 11 27 2 25 1 16 24 26 28 12
c1 1 vss 0.00175038f
c2 2 vss 0.00440773f
c3 5 vss 0.00451486f
c4 6 vss 0.00456922f
c5 11 vss 0.0527199f
c6 12 vss 0.087496f
c7 13 vss 0.00315195f
c8 14 vss 0.00331285f
c9 15 vss 0.00605513f
c10 16 vss 0.00262346f
c11 17 vss 0.000151018f
c12 18 vss 0.000283076f
c13 19 vss 0.000952525f
c14 20 vss 0.00790758f
c15 21 vss 0.00149056f
c16 22 vss 0.00165034f
c17 23 vss 0.00204025f
c18 24 vss 0.000652422f
c19 25 vss 0.000696945f
c20 26 vss 0.00102986f
c21 27 vss 0.00276806f
c22 28 vss 0.00643443f
r1 80 78 0.0925926
r2 5 78 0.537037
r3 13 5 0.537037
r4 79 13 0.0925926
r5 75 74 14.6259
r6 73 74 2.7211
r7 71 72 14.6259
r8 69 72 2.7211
r9 12 69 5.79936
r10 12 73 5.79936
r11 68 66 0.0925926
r12 6 66 0.537037
r13 14 6 0.537037
r14 67 14 0.0925926
r15 5 61 19.3796
r16 2 56 19.3796
r17 2 12 10.4265
r18 6 54 19.3796
r19 61 62 3.14806
r20 59 62 3.14806
r21 58 59 2.56509
r22 20 58 4.19742
r23 27 56 8.39483
r24 54 55 3.14806
r25 15 22 7.21452
r26 15 55 1.96775
r27 16 47 4.64701
r28 16 20 4.18063
r29 51 56 19.5347
r30 50 51 12.5922
r31 49 50 12.5922
r32 28 49 2.68168
r33 48 49 39.0693
r34 26 48 4.19742
r35 22 43 6.50021
r36 46 47 6.29612
r37 45 46 4.43061
r38 21 45 6.29612
r39 19 44 0.9184
r40 19 48 1.50855
r41 19 49 39.0693
r42 17 43 0.9184
r43 17 21 4.67854
r44 42 44 4.19024
r45 25 42 4.19742
r46 41 43 4.4015
r47 40 41 6.29612
r48 23 40 6.29612
r49 18 39 4.88263
r50 18 23 5.11582
r51 18 25 1.38478
r52 24 39 4.19742
r53 1 34 10.4265
r54 1 39 19.3796
r55 37 36 14.6259
r56 35 36 11.9048
r57 34 35 5.79936
r58 33 34 5.79936
r59 32 33 11.9048
r60 31 32 14.6259
r61 31 11 5.44221
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%12 vss 7 9 4 5 1
c1 1 vss 0.00828908f
c2 4 vss 0.00286021f
c3 5 vss 0.00175486f
r1 9 8 0.0308642
r2 5 8 0.154321
r3 4 1 0.154321
r4 7 4 0.0308642
r5 1 5 1e-3
.ends

.subckt PM_DFFLQNx1_ASAP7_75t_R%D vss 16 7 13 3 1 6 5 4
c1 1 vss 0.00504354f
c2 3 vss 0.0918305f
c3 4 vss 0.00537186f
c4 5 vss 0.00512704f
c5 6 vss 0.00581844f
r1 5 20 3.48349
r2 4 15 5.17411
r3 19 20 9.44419
r4 18 19 8.97781
r5 16 17 2.85657
r6 16 15 4.37231
r7 6 17 5.07188
r8 6 18 4.43061
r9 1 10 10.4265
r10 1 18 19.3796
r11 13 12 14.6259
r12 11 12 2.7211
r13 10 11 5.79936
r14 9 10 5.79936
r15 8 9 2.7211
r16 7 8 14.6259
r17 7 3 14.6259
.ends


* End of included file DFFLQNx1_ASAP7_75t_R.pex.sp.pex



*
.subckt DFFLQNx1_ASAP7_75t_R VSS VDD CLK D QN
*
* VSS VSS
* VDD VDD
* CLK CLK
* D D
* QN QN
*
*

NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt L=2e-08 nfin=3
NM4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 nfin=1
NM5 VSS N_M5_g N_M5_s VSS nmos_rvt L=2e-08 nfin=1
NM6 N_M6_d N_M6_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM7 N_M7_d N_M7_g N_M7_s VSS nmos_rvt L=2e-08 nfin=1
NM8 N_M8_d N_M8_g N_M8_s VSS nmos_rvt L=2e-08 nfin=1
NM9 VSS N_M9_g N_M9_s VSS nmos_rvt L=2e-08 nfin=1
NM10 N_M10_d N_M10_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM11 N_M11_d N_M11_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM12 VDD N_M12_g N_M12_s VDD pmos_rvt L=2e-08 nfin=2
NM13 N_M13_d N_M13_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM14 N_M14_d N_M14_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM15 N_M15_d N_M15_g N_M15_s VDD pmos_rvt L=2e-08 nfin=3
NM16 N_M16_d N_M16_g N_M16_s VDD pmos_rvt L=2e-08 nfin=1
NM17 VDD N_M17_g N_M17_s VDD pmos_rvt L=2e-08 nfin=1
NM18 N_M18_d N_M18_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM19 N_M19_d N_M19_g N_M19_s VDD pmos_rvt L=2e-08 nfin=1
NM20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 nfin=1
NM21 VDD N_M21_g N_M21_s VDD pmos_rvt L=2e-08 nfin=1
NM22 N_M22_d N_M22_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 nfin=3


* .include "DFFLQNx1_ASAP7_75t_R.pex.sp.pxi"

* Start of included file DFFLQNx1_ASAP7_75t_R.pex.sp.pxi
x_PM_DFFLQNx1_ASAP7_75t_R%CLK vss CLK N_M0_g N_M12_g N_CLK_3 N_CLK_7 N_CLK_1
+ N_CLK_8 N_CLK_4 N_CLK_5 N_CLK_6 PM_DFFLQNx1_ASAP7_75t_R%CLK
x_PM_DFFLQNx1_ASAP7_75t_R%15 vss N_M4_d N_M5_s N_15_1 PM_DFFLQNx1_ASAP7_75t_R%15
cc_1 N_15_1 N_4_18 0.00756214f
cc_2 N_15_1 N_7_10 0.00766126f
x_PM_DFFLQNx1_ASAP7_75t_R%13 vss N_M16_d N_M17_s N_13_5 N_13_1 N_13_4
+ PM_DFFLQNx1_ASAP7_75t_R%13
cc_3 N_13_5 N_4_10 0.00112956f
cc_4 N_13_1 N_4_3 0.000800492f
cc_5 N_13_1 N_4_18 0.00190557f
cc_6 N_13_4 N_4_18 0.00639188f
cc_7 N_13_5 N_4_18 0.0229f
cc_8 N_13_4 N_6_11 0.0139434f
cc_9 N_13_5 N_7_10 0.0185566f
cc_10 N_13_1 N_8_19 0.00039748f
cc_11 N_13_1 N_8_17 0.000404706f
cc_12 N_13_4 N_8_3 0.000508622f
cc_13 N_13_1 N_8_16 0.00260095f
x_PM_DFFLQNx1_ASAP7_75t_R%16 vss N_M14_d N_M15_s N_16_1
+ PM_DFFLQNx1_ASAP7_75t_R%16
cc_14 N_16_1 N_4_17 0.0168193f
cc_15 N_16_1 N_D_3 0.0166235f
x_PM_DFFLQNx1_ASAP7_75t_R%8 vss N_M6_g N_M18_g N_M3_d N_M4_s N_M15_d N_M16_s
+ N_8_10 N_8_18 N_8_13 N_8_3 N_8_19 N_8_16 N_8_11 N_8_1 N_8_20 N_8_4 N_8_12
+ N_8_17 N_8_9 N_8_14 N_8_15 PM_DFFLQNx1_ASAP7_75t_R%8
cc_16 N_8_10 N_4_35 0.00013367f
cc_17 N_8_10 N_4_17 0.000143528f
cc_18 N_8_10 N_4_4 0.000168599f
cc_19 N_8_10 N_4_34 0.000183994f
cc_20 N_8_18 N_4_35 0.000222199f
cc_21 N_8_13 N_4_17 0.0237506f
cc_22 N_8_3 N_4_34 0.00154346f
cc_23 N_8_3 N_4_2 0.000303832f
cc_24 N_8_19 N_4_35 0.00272206f
cc_25 N_8_16 N_4_35 0.000417183f
cc_26 N_8_11 N_4_18 0.00542596f
cc_27 N_8_1 N_4_10 0.00202397f
cc_28 N_8_20 N_4_10 0.000585851f
cc_29 N_8_4 N_4_18 0.000614012f
cc_30 N_8_12 N_4_2 0.000736657f
cc_31 N_8_19 N_4_3 0.00100574f
cc_32 N_8_17 N_4_34 0.00140625f
cc_33 N_8_17 N_4_36 0.00150245f
cc_34 N_8_3 N_4_17 0.00168682f
cc_35 N_8_20 N_4_35 0.00313714f
cc_36 N_8_9 N_4_10 0.00421276f
cc_37 N_8_12 N_4_17 0.00960446f
cc_38 N_8_9 N_4_19 0.0117747f
cc_39 N_8_10 N_4_18 0.0308724f
cc_40 N_8_3 N_D_5 0.000402203f
cc_41 N_8_17 N_D_5 0.00159225f
cc_42 N_8_17 N_6_20 0.00028037f
cc_43 N_8_19 N_6_20 0.00200093f
cc_44 N_8_13 N_6_11 0.00540583f
cc_45 N_8_14 N_6_20 0.000431024f
cc_46 N_8_3 N_6_1 0.000799619f
cc_47 N_8_4 N_6_11 0.00100881f
cc_48 N_8_3 N_6_11 0.00103454f
cc_49 N_8_18 N_6_20 0.00104738f
cc_50 N_8_20 N_6_22 0.00139328f
cc_51 N_8_12 N_6_1 0.00160739f
cc_52 N_8_19 N_6_22 0.00220602f
cc_53 N_8_15 N_6_20 0.00260591f
cc_54 N_8_10 N_6_11 0.00933813f
cc_55 N_8_12 N_6_11 0.0104871f
cc_56 N_8_11 N_6_11 0.0443634f
cc_57 N_8_9 N_7_12 0.00646153f
cc_58 N_8_4 N_7_1 0.000329076f
cc_59 N_8_20 N_7_14 0.000463493f
cc_60 N_8_20 N_7_1 0.00088457f
cc_61 N_8_1 N_7_16 0.000978408f
cc_62 N_8_20 N_7_19 0.00100274f
cc_63 N_8_18 N_7_16 0.00108407f
cc_64 N_8_1 N_7_10 0.0011183f
cc_65 N_8_9 N_7_3 0.00113406f
cc_66 N_8_9 N_7_1 0.00114627f
cc_67 N_8_9 N_7_11 0.00612648f
cc_68 N_8_20 N_7_16 0.00670966f
cc_69 N_8_9 N_7_10 0.0290141f
x_PM_DFFLQNx1_ASAP7_75t_R%17 vss N_M20_d N_M21_s N_17_1
+ PM_DFFLQNx1_ASAP7_75t_R%17
cc_70 N_17_1 N_4_20 0.0075774f
cc_71 N_17_1 N_9_9 0.00762793f
x_PM_DFFLQNx1_ASAP7_75t_R%4 vss N_M1_g N_M13_g N_M15_g N_M4_g N_M7_g N_M20_g
+ N_M0_s N_M12_s N_4_23 N_4_24 N_4_26 N_4_9 N_4_27 N_4_8 N_4_33 N_4_21 N_4_22
+ N_4_31 N_4_1 N_4_30 N_4_32 N_4_36 N_4_28 N_4_16 N_4_34 N_4_2 N_4_17 N_4_4
+ N_4_5 N_4_35 N_4_10 N_4_3 N_4_20 N_4_18 N_4_19 PM_DFFLQNx1_ASAP7_75t_R%4
cc_72 N_4_23 N_CLK_3 8.08444e-20
cc_73 N_4_24 N_CLK_3 0.000221004f
cc_74 N_4_26 N_CLK_3 0.000224667f
cc_75 N_4_9 N_CLK_3 0.0010554f
cc_76 N_4_27 N_CLK_3 0.000264708f
cc_77 N_4_8 N_CLK_3 0.00112698f
cc_78 N_4_33 N_CLK_3 0.000293521f
cc_79 N_4_21 N_CLK_3 0.0110362f
cc_80 N_4_22 N_CLK_3 0.0110998f
cc_81 N_4_31 N_CLK_3 0.000684074f
cc_82 N_4_1 N_CLK_3 0.000785371f
cc_83 N_4_30 N_CLK_7 0.000863422f
cc_84 N_4_32 N_CLK_1 0.000881094f
cc_85 N_4_31 N_CLK_8 0.00134292f
cc_86 N_4_32 N_CLK_4 0.00150096f
cc_87 N_4_36 N_CLK_5 0.0015644f
cc_88 N_4_28 N_CLK_6 0.00183043f
cc_89 N_4_32 N_CLK_6 0.00201601f
cc_90 N_4_30 N_CLK_4 0.00213612f
cc_91 N_4_32 N_CLK_5 0.00229266f
cc_92 N_4_1 N_CLK_1 0.00241733f
cc_93 N_4_26 N_CLK_5 0.00245515f
cc_94 N_4_24 N_CLK_5 0.00250889f
cc_95 N_4_16 N_CLK_3 0.0355655f
x_PM_DFFLQNx1_ASAP7_75t_R%6 vss N_M3_g N_M16_g N_M8_g N_M19_g N_M1_d N_M13_d
+ N_6_5 N_6_6 N_6_18 N_6_17 N_6_14 N_6_12 N_6_16 N_6_13 N_6_22 N_6_2 N_6_11
+ N_6_21 N_6_20 N_6_19 N_6_1 N_6_15 PM_DFFLQNx1_ASAP7_75t_R%6
cc_96 N_6_5 N_CLK_7 0.000466939f
cc_97 N_6_6 N_CLK_7 0.000194572f
cc_98 N_6_18 N_CLK_7 0.00117913f
cc_99 N_6_17 N_CLK_7 0.00230789f
cc_100 N_6_14 N_4_8 9.35035e-20
cc_101 N_6_14 N_4_31 5.19961e-20
cc_102 N_6_14 N_4_9 5.45547e-20
cc_103 N_6_14 N_4_24 5.82752e-20
cc_104 N_6_5 N_4_28 7.50096e-20
cc_105 N_6_5 N_4_16 0.000765064f
cc_106 N_6_17 N_4_30 0.000148594f
cc_107 N_6_12 N_4_4 0.000190373f
cc_108 N_6_16 N_4_26 0.000229396f
cc_109 N_6_12 N_4_5 0.000244847f
cc_110 N_6_18 N_4_26 0.00461554f
cc_111 N_6_13 N_4_16 0.0110874f
cc_112 N_6_22 N_4_35 0.000900134f
cc_113 N_6_6 N_4_1 0.000398564f
cc_114 N_6_6 N_4_26 0.000427882f
cc_115 N_6_2 N_4_10 0.0024285f
cc_116 N_6_11 N_4_3 0.000469478f
cc_117 N_6_22 N_4_34 0.000514389f
cc_118 N_6_21 N_4_10 0.000535553f
cc_119 N_6_20 N_4_36 0.000561037f
cc_120 N_6_17 N_4_27 0.000604114f
cc_121 N_6_13 N_4_1 0.000672326f
cc_122 N_6_19 N_4_36 0.000693028f
cc_123 N_6_6 N_4_32 0.000856626f
cc_124 N_6_1 N_4_2 0.00243806f
cc_125 N_6_19 N_4_33 0.000975523f
cc_126 N_6_6 N_4_16 0.00111469f
cc_127 N_6_11 N_4_17 0.00164501f
cc_128 N_6_20 N_4_34 0.00297306f
cc_129 N_6_19 N_4_27 0.00342797f
cc_130 N_6_12 N_4_10 0.00375601f
cc_131 N_6_12 N_4_20 0.00553264f
cc_132 N_6_11 N_4_18 0.00850303f
cc_133 N_6_12 N_4_19 0.0171904f
cc_134 N_6_22 N_4_36 0.0254372f
cc_135 N_6_14 N_4_16 0.0391736f
cc_136 N_6_16 N_D_5 0.0010218f
cc_137 N_6_22 N_D_6 0.00112611f
cc_138 N_6_15 N_D_4 0.0012609f
cc_139 N_6_19 N_D_6 0.00812526f
x_PM_DFFLQNx1_ASAP7_75t_R%7 vss N_M5_g N_M17_g N_M6_d N_M7_s N_M18_d N_M19_s
+ N_7_3 N_7_1 N_7_4 N_7_12 N_7_13 N_7_17 N_7_19 N_7_11 N_7_10 N_7_18 N_7_14
+ N_7_16 PM_DFFLQNx1_ASAP7_75t_R%7
cc_140 N_7_3 N_4_35 0.000230621f
cc_141 N_7_3 N_4_3 0.00010497f
cc_142 N_7_3 N_4_10 0.000337309f
cc_143 N_7_1 N_4_18 0.00069346f
cc_144 N_7_4 N_4_10 0.00652078f
cc_145 N_7_12 N_4_19 0.00764213f
cc_146 N_7_13 N_4_19 0.00767924f
cc_147 N_7_17 N_4_35 0.000342061f
cc_148 N_7_17 N_4_10 0.000479617f
cc_149 N_7_4 N_4_4 0.000871281f
cc_150 N_7_19 N_4_10 0.0016401f
cc_151 N_7_4 N_4_19 0.00228889f
cc_152 N_7_11 N_4_19 0.00629443f
cc_153 N_7_10 N_4_18 0.0136882f
cc_154 N_7_3 N_4_19 0.0291273f
cc_155 N_7_13 N_6_21 0.00015435f
cc_156 N_7_13 N_6_22 0.000213276f
cc_157 N_7_13 N_6_2 0.000222687f
cc_158 N_7_18 N_6_21 0.000255635f
cc_159 N_7_19 N_6_21 0.00455886f
cc_160 N_7_19 N_6_2 0.000355934f
cc_161 N_7_14 N_6_21 0.000751356f
cc_162 N_7_16 N_6_22 0.00269425f
cc_163 N_7_13 N_6_12 0.0156326f
x_PM_DFFLQNx1_ASAP7_75t_R%9 vss N_M9_g N_M21_g N_M10_d N_M22_d N_9_9 N_9_10
+ N_9_13 N_9_18 N_9_4 N_9_3 N_9_1 N_9_17 N_9_12 N_9_15 N_9_16 N_9_11
+ PM_DFFLQNx1_ASAP7_75t_R%9
cc_164 N_9_9 N_4_10 0.000207779f
cc_165 N_9_9 N_4_5 0.000410434f
cc_166 N_9_9 N_4_20 0.012866f
x_PM_DFFLQNx1_ASAP7_75t_R%QN vss QN N_M11_d N_M23_d N_QN_2 N_QN_8 N_QN_1 N_QN_7
+ N_QN_11 PM_DFFLQNx1_ASAP7_75t_R%QN
cc_167 N_QN_2 N_9_13 0.000504075f
cc_168 N_QN_2 N_9_18 0.00198345f
cc_169 N_QN_8 N_10_27 0.00076581f
cc_170 N_QN_8 N_10_2 0.000722882f
cc_171 N_QN_8 N_10_28 0.000733342f
cc_172 N_QN_1 N_10_12 0.00111205f
cc_173 N_QN_7 N_10_2 0.00166216f
cc_174 N_QN_11 N_10_27 0.0051618f
cc_175 N_QN_7 N_10_12 0.0148798f
cc_176 N_QN_8 N_10_12 0.0555159f
x_PM_DFFLQNx1_ASAP7_75t_R%14 vss N_M8_d N_M9_s N_14_1 N_14_4 N_14_5
+ PM_DFFLQNx1_ASAP7_75t_R%14
cc_177 N_14_1 N_4_20 0.000699355f
cc_178 N_14_4 N_4_20 0.00672387f
cc_179 N_14_5 N_4_20 0.0256911f
cc_180 N_14_4 N_6_12 0.0147904f
cc_181 N_14_1 N_9_9 0.00088527f
cc_182 N_14_5 N_9_9 0.0149827f
cc_183 N_14_1 N_10_13 0.000289741f
cc_184 N_14_1 N_10_20 0.000423781f
cc_185 N_14_1 N_10_21 0.000529927f
cc_186 N_14_4 N_10_5 0.000557146f
cc_187 N_14_1 N_10_16 0.00239777f
x_PM_DFFLQNx1_ASAP7_75t_R%10 vss N_M10_g N_M22_g N_M19_d N_M20_s N_M11_g
+ N_M23_g N_M7_d N_M8_s N_10_14 N_10_15 N_10_6 N_10_13 N_10_23 N_10_21 N_10_22
+ N_10_5 N_10_17 N_10_20 N_10_18 N_10_19 N_10_11 N_10_27 N_10_2 N_10_25 N_10_1
+ N_10_16 N_10_24 N_10_26 N_10_28 N_10_12 PM_DFFLQNx1_ASAP7_75t_R%10
cc_188 N_10_14 N_4_10 0.00231016f
cc_189 N_10_15 N_4_10 0.000205617f
cc_190 N_10_6 N_4_10 0.000209185f
cc_191 N_10_13 N_4_19 0.00653393f
cc_192 N_10_23 N_4_5 0.000358074f
cc_193 N_10_21 N_4_10 0.000482991f
cc_194 N_10_22 N_4_10 0.00056005f
cc_195 N_10_6 N_4_20 0.000927852f
cc_196 N_10_14 N_4_5 0.0013197f
cc_197 N_10_5 N_4_19 0.00946056f
cc_198 N_10_14 N_4_20 0.0166988f
cc_199 N_10_5 N_6_21 0.000128391f
cc_200 N_10_5 N_6_22 0.000129136f
cc_201 N_10_6 N_6_12 0.000132205f
cc_202 N_10_14 N_6_12 0.00644481f
cc_203 N_10_13 N_6_12 0.0065187f
cc_204 N_10_15 N_6_21 0.000372724f
cc_205 N_10_17 N_6_21 0.000947816f
cc_206 N_10_22 N_6_21 0.000503754f
cc_207 N_10_21 N_6_2 0.000505057f
cc_208 N_10_5 N_6_2 0.000506675f
cc_209 N_10_20 N_6_21 0.000607534f
cc_210 N_10_20 N_6_22 0.00101351f
cc_211 N_10_21 N_6_21 0.00376369f
cc_212 N_10_5 N_6_12 0.0187756f
cc_213 N_10_15 N_7_3 0.00018693f
cc_214 N_10_14 N_7_3 0.000433971f
cc_215 N_10_13 N_7_11 0.000459362f
cc_216 N_10_15 N_7_4 0.000264426f
cc_217 N_10_6 N_7_4 0.000727389f
cc_218 N_10_15 N_7_19 0.000565296f
cc_219 N_10_14 N_7_4 0.000574655f
cc_220 N_10_20 N_7_18 0.000596031f
cc_221 N_10_20 N_7_14 0.00153204f
cc_222 N_10_5 N_7_3 0.00356299f
cc_223 N_10_18 N_9_9 0.000212908f
cc_224 N_10_19 N_9_9 0.000216916f
cc_225 N_10_11 N_9_10 0.00671004f
cc_226 N_10_27 N_9_13 0.000242133f
cc_227 N_10_27 N_9_18 0.00193811f
cc_228 N_10_2 N_9_18 0.000305358f
cc_229 N_10_25 N_9_4 0.000372453f
cc_230 N_10_19 N_9_18 0.00126193f
cc_231 N_10_11 N_9_3 0.000396596f
cc_232 N_10_11 N_9_4 0.000538562f
cc_233 N_10_1 N_9_1 0.000606623f
cc_234 N_10_25 N_9_17 0.000689055f
cc_235 N_10_16 N_9_12 0.000791702f
cc_236 N_10_24 N_9_15 0.000835238f
cc_237 N_10_21 N_9_1 0.000971974f
cc_238 N_10_1 N_9_9 0.00109099f
cc_239 N_10_26 N_9_16 0.00112991f
cc_240 N_10_11 N_9_1 0.00118373f
cc_241 N_10_19 N_9_17 0.0012027f
cc_242 N_10_23 N_9_15 0.00141201f
cc_243 N_10_28 N_9_18 0.00171182f
cc_244 N_10_11 N_9_11 0.00658377f
cc_245 N_10_21 N_9_15 0.00455521f
cc_246 N_10_26 N_9_18 0.006516f
cc_247 N_10_11 N_9_9 0.0306659f
x_PM_DFFLQNx1_ASAP7_75t_R%12 vss N_M2_d N_M3_s N_12_4 N_12_5 N_12_1
+ PM_DFFLQNx1_ASAP7_75t_R%12
cc_248 N_12_4 N_4_34 0.000183138f
cc_249 N_12_4 N_4_2 0.00194101f
cc_250 N_12_4 N_4_17 0.0721786f
cc_251 N_12_4 N_D_6 0.000706173f
cc_252 N_12_4 N_D_3 0.0356993f
cc_253 N_12_5 N_6_20 0.000283086f
cc_254 N_12_5 N_6_1 0.000626114f
cc_255 N_12_5 N_6_11 0.034306f
cc_256 N_12_1 N_8_11 0.000581298f
cc_257 N_12_1 N_8_4 0.00106571f
cc_258 N_12_1 N_8_10 0.00259202f
x_PM_DFFLQNx1_ASAP7_75t_R%D vss D N_M2_g N_M14_g N_D_3 N_D_1 N_D_6 N_D_5 N_D_4
+ PM_DFFLQNx1_ASAP7_75t_R%D
cc_259 N_D_3 N_4_27 9.64591e-20
cc_260 N_D_3 N_4_33 9.84682e-20
cc_261 N_D_3 N_4_34 0.000904816f
cc_262 N_D_1 N_4_2 0.00225005f
cc_263 N_D_6 N_4_36 0.000984321f
cc_264 N_D_6 N_4_34 0.00427952f
cc_265 N_D_3 N_4_17 0.00508196f


* End of included file DFFLQNx1_ASAP7_75t_R.pex.sp.pxi
.ends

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
