* dff_meta: regeneration of the kit's falling-edge flop DFFLQx4_ASAP7_75t_R, the cell that the logic's flow
* maps the capture flop of early onto (rtl/egal_ctrl.sv, early_q; synthesis maps DFFLQNx1 and the flow's repair
* sizes it up): clock-to-Q against D's distance from the flop's trip point, for the fit t_cq = t0 + tau ln(T0 / dt) (egal/meta.py). Not a sign-off bench.
*
* CLK and D come from clean sources through 100 ohm with 20 ps 20-80% edges (linear 0-100% ramps of
* 33.3 ps), as in benches/bbpd_check.sp; the clock is 312.5 MHz and falls at 0.4 ns (D low: Q = 0) and at
* 3.6 ns, the edge under test. Q drives the input of a kit BUFx2_ASAP7_75t_R and 2.0 fF of wire. D rises
* once, its 50% point dly after the 50% point of the falling CLK edge under test (dly < 0: before it).
*   1. Trip point: a bisection of dly over [-100, +100] ps in 36 counted steps (200 ps / 2^36, some
*      3e-9 ps), the decision read as Q at the next rising CLK edge (1.6 ns after the falling edge: the
*      half period that the capture flop has at most).
*   2. D at trip - dt (side take: D earlier, the flop takes 1, Q rises) and at trip + dt (side miss: the
*      flop keeps 0), dt = 1, 0.3, 0.1 ... 1e-8 ps. Each point prints tcq, from CLK 50% to Q's last 50%
*      crossing after the edge (0 when Q never left its level), and the level taken. A point whose Q is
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
* says why), so the kit's DFFLQx4_ASAP7_75t_R and BUFx2_ASAP7_75t_R, from the ASAP7 7.5-track R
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
Xdut 0 vdd clk d q DFFLQx4_ASAP7_75t_R
Xl 0 vdd q yl BUFx2_ASAP7_75t_R
Cw q 0 {2f*wire_scale*cap_scale}
.tran 0.25p 5.3n 0 0.25p
.save v(q) v(clk) v(d) v(vdd)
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
  meas tran qs find v(q) at=$&tdec
  let took1 = qs gt vhalf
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
* side take: D earlier than the trip point by dt (the flop takes 1, Q rises); side miss: D later by dt
* (the flop keeps 0). tcq: CLK 50% to Q's last 50% crossing after the edge (0: Q never left its level);
* final: the level taken; unresolved: Q not within 10% of a rail at the next rising edge, or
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

* ---- kit cells: DFFLQx4_ASAP7_75t_R and BUFx2_ASAP7_75t_R (ASAP7 7.5-track R standard-cell netlist, BSD 3-clause), adapted as stated above ----
.subckt PM_DFFLQx4_ASAP7_75t_R%CLK vss 18 9 15 3 5 7 1 8 6 4
c1 1 vss 0.00364604f
c2 3 vss 0.0695598f
c3 4 vss 0.00244471f
c4 5 vss 0.00212977f
c5 6 vss 0.00119532f
c6 7 vss 0.00407764f
c7 8 vss 0.00387251f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%14 vss 7 12 4 1 5
c1 1 vss 0.00590625f
c2 4 vss 0.00165085f
c3 5 vss 0.002051f
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 9.64198
r4 8 9 7.05511
r5 1 8 8.7013
r6 4 1 0.462963
r7 7 4 0.0925926
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%16 vss 2 3 1
c1 1 vss 0.00056326f
r1 2 1 0.62963
r2 3 1 0.62963
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%17 vss 2 3 1
c1 1 vss 0.000762816f
r1 2 1 0.209877
r2 3 1 0.209877
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%D vss 16 7 13 3 1 6 5 4
c1 1 vss 0.00503455f
c2 3 vss 0.0918697f
c3 4 vss 0.00537146f
c4 5 vss 0.00512684f
c5 6 vss 0.00581987f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%18 vss 2 3 1
c1 1 vss 0.000581326f
r1 2 1 0.62963
r2 3 1 0.62963
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%8 vss 21 25 51 54 60 63 10 18 13 3 19 16 11 1 20
+ 4 12 17 9 14 15
c1 1 vss 0.000240175f
c2 3 vss 0.00466348f
c3 4 vss 0.0047385f
c4 9 vss 0.0386684f
c5 10 vss 0.0019602f
c6 11 vss 0.00031883f
c7 12 vss 0.00203256f
c8 13 vss 0.00038698f
c9 14 vss 0.00594797f
c10 15 vss 1.31178e-20
c11 16 vss 0.00259883f
c12 17 vss 0.00692637f
c13 18 vss 0.00124979f
c14 19 vss 0.000656976f
c15 20 vss 0.0008392f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%4 vss 41 47 95 104 108 113 116 118 23 24 26 27 9
+ 8 33 21 22 32 31 1 30 36 28 16 34 2 17 4 5 35 3 10 18 20 19
c1 1 vss 0.00233934f
c2 2 vss 0.000505106f
c3 3 vss 7.75729e-20
c4 4 vss 4.35482e-20
c5 5 vss 0.000934205f
c6 8 vss 0.00830728f
c7 9 vss 0.00822871f
c8 10 vss 0.00457677f
c9 16 vss 0.0708136f
c10 17 vss 0.00795728f
c11 18 vss 0.00668344f
c12 19 vss 0.00616124f
c13 20 vss 0.00737809f
c14 21 vss 0.0329266f
c15 22 vss 0.0329335f
c16 23 vss 0.004293f
c17 24 vss 0.00331665f
c18 25 vss 0.00410487f
c19 26 vss 0.00146453f
c20 27 vss 0.000717248f
c21 28 vss 0.0122284f
c22 29 vss 0.00258643f
c23 30 vss 0.00499991f
c24 31 vss 0.00396113f
c25 32 vss 0.00137471f
c26 33 vss 0.0005087f
c27 34 vss 0.0013372f
c28 35 vss 0.00148332f
c29 36 vss 0.0327809f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%6 vss 26 30 61 64 67 69 19 5 6 18 17 14 12 16 13
+ 22 11 2 21 20 1 15
c1 1 vss 0.000376f
c2 2 vss 0.00043243f
c3 5 vss 0.00775841f
c4 6 vss 0.0075487f
c5 11 vss 0.00749591f
c6 12 vss 0.00772515f
c7 13 vss 0.0325699f
c8 14 vss 0.0326378f
c9 15 vss 0.00308542f
c10 16 vss 0.00281543f
c11 17 vss 0.00927038f
c12 18 vss 0.00835507f
c13 19 vss 0.0072691f
c14 20 vss 0.000999896f
c15 21 vss 0.00196789f
c16 22 vss 0.0193092f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%7 vss 20 24 44 45 50 52 3 1 4 12 13 17 19 11 10
+ 18 14 16
c1 1 vss 0.0021552f
c2 3 vss 0.00459811f
c3 4 vss 0.00838271f
c4 10 vss 0.0524642f
c5 11 vss 0.00398743f
c6 12 vss 0.00374465f
c7 13 vss 0.00335768f
c8 14 vss 0.00052728f
c9 15 vss 0.00264192f
c10 16 vss 0.00214012f
c11 17 vss 0.00401641f
c12 18 vss 0.00321071f
c13 19 vss 0.00165029f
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

.subckt PM_DFFLQx4_ASAP7_75t_R%9 vss 19 23 35 44 9 14 18 4 3 1 17 12 15 16 11 10
c1 1 vss 0.00154114f
c2 3 vss 0.00637418f
c3 4 vss 0.00666295f
c4 9 vss 0.0413853f
c5 10 vss 0.018702f
c6 11 vss 0.0187376f
c7 12 vss 0.00283216f
c8 13 vss 0.00369525f
c9 14 vss 0.00364704f
c10 15 vss 0.00202176f
c11 16 vss 0.0138964f
c12 17 vss 0.00915607f
c13 18 vss 0.00880786f
r1 11 4 0.462963
r2 44 11 0.0925926
r3 4 41 19.3796
r4 41 42 5.24677
r5 17 42 7.34548
r6 14 39 6.74572
r7 14 17 4.64701
r8 38 39 6.7625
r9 37 38 5.71315
r10 36 37 5.82974
r11 18 36 8.97781
r12 10 3 0.462963
r13 35 10 0.0925926
r14 13 33 4.64701
r15 13 18 8.84443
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

.subckt PM_DFFLQx4_ASAP7_75t_R%11 vss 23 27 40 43 50 53 57 61 73 74 77 78 14 18
+ 19 20 21 4 13 9 3 1 10 15 17 11 22 12
c1 1 vss 0.0174395f
c2 3 vss 0.00964545f
c3 4 vss 0.0102658f
c4 9 vss 0.0804332f
c5 10 vss 0.0804618f
c6 11 vss 0.0807089f
c7 12 vss 0.0926137f
c8 13 vss 0.0119825f
c9 14 vss 0.0119091f
c10 15 vss 0.00279097f
c11 16 vss 0.000240432f
c12 17 vss 0.0027907f
c13 18 vss 0.00900769f
c14 19 vss 0.00889525f
c15 20 vss 0.00489315f
c16 21 vss 0.00425478f
c17 22 vss 0.00351855f
r1 78 76 0.0308642
r2 4 76 0.179012
r3 14 4 0.179012
r4 77 14 0.0308642
r5 74 72 0.0308642
r6 3 72 0.179012
r7 13 3 0.179012
r8 73 13 0.0308642
r9 4 69 19.3796
r10 3 67 19.3796
r11 69 70 7.34548
r12 19 69 2.68168
r13 67 68 7.34548
r14 18 67 2.68168
r15 17 66 3.24787
r16 17 70 5.69637
r17 15 64 3.24787
r18 15 68 5.69637
r19 65 66 6.7625
r20 21 65 6.52931
r21 63 64 8.97781
r22 20 63 6.7625
r23 16 48 4.06646
r24 16 20 1.50137
r25 16 21 3.48349
r26 61 60 14.6259
r27 59 60 2.55104
r28 57 58 14.6259
r29 55 58 2.89117
r30 12 37 6.54019
r31 12 55 5.96942
r32 12 59 5.62929
r33 53 52 16.3266
r34 50 51 16.6668
r35 11 35 6.54019
r36 11 51 6.81977
r37 11 52 6.47963
r38 47 48 5.24677
r39 22 45 3.14806
r40 22 47 3.14806
r41 43 42 16.3266
r42 40 41 16.6668
r43 10 32 6.27904
r44 10 41 6.81977
r45 10 42 6.47963
r46 36 37 12.6539
r47 35 36 12.6539
r48 34 35 12.6539
r49 33 34 10.1729
r50 32 33 2.48102
r51 32 45 19.3796
r52 31 32 2.48102
r53 30 31 10.1729
r54 1 25 6.54019
r55 1 30 12.6539
r56 27 26 16.3266
r57 25 26 6.47963
r58 24 25 6.81977
r59 23 24 16.6668
r60 23 9 14.6259
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%15 vss 7 12 1 5 4
c1 1 vss 0.00632529f
c2 4 vss 0.00177532f
c3 5 vss 0.00217702f
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 8.23096
r4 8 9 7.05511
r5 1 8 10.1123
r6 4 1 0.462963
r7 7 4 0.0925926
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%10 vss 32 38 75 76 79 83 86 89 93 94 18 16 6 14
+ 24 22 23 15 5 21 2 19 27 20 28 26 11 1 17 25 29 13 12
c1 1 vss 0.00177673f
c2 2 vss 0.00788434f
c3 5 vss 0.00460958f
c4 6 vss 0.00461961f
c5 11 vss 0.0533201f
c6 12 vss 0.0864184f
c7 13 vss 0.0812149f
c8 14 vss 0.00384791f
c9 15 vss 0.00396616f
c10 16 vss 0.00621614f
c11 17 vss 0.0026477f
c12 18 vss 0.000159274f
c13 19 vss 0.000302235f
c14 20 vss 0.00115468f
c15 21 vss 0.00828199f
c16 22 vss 0.00173018f
c17 23 vss 0.00178915f
c18 24 vss 0.00229729f
c19 25 vss 0.000769442f
c20 26 vss 0.000745402f
c21 27 vss 0.00113789f
c22 28 vss 0.00211549f
c23 29 vss 0.00811011f
r1 94 92 0.0925926
r2 5 92 0.537037
r3 14 5 0.537037
r4 93 14 0.0925926
r5 89 88 16.3266
r6 86 87 16.6668
r7 13 69 6.54019
r8 13 87 6.81977
r9 13 88 6.47963
r10 83 82 14.6259
r11 81 82 2.55104
r12 79 80 14.6259
r13 77 80 2.89117
r14 12 65 6.27904
r15 12 77 5.96942
r16 12 81 5.62929
r17 76 74 0.0925926
r18 6 74 0.537037
r19 15 6 0.537037
r20 75 15 0.0925926
r21 5 63 19.3796
r22 68 69 12.6539
r23 66 68 10.1729
r24 65 66 2.48102
r25 2 65 2.48102
r26 6 56 19.3796
r27 63 64 3.14806
r28 61 64 3.14806
r29 60 61 2.56509
r30 21 60 4.19742
r31 58 65 19.3796
r32 28 58 4.6638
r33 56 57 3.14806
r34 16 23 7.21452
r35 16 57 1.96775
r36 17 49 4.64701
r37 17 21 4.18063
r38 53 58 19.5347
r39 52 53 12.5922
r40 51 52 12.5922
r41 29 51 2.68168
r42 50 51 39.0693
r43 27 50 4.19742
r44 23 45 6.50021
r45 48 49 6.29612
r46 47 48 4.43061
r47 22 47 6.29612
r48 20 46 0.9184
r49 20 50 1.50855
r50 20 51 39.0693
r51 18 45 0.9184
r52 18 22 4.67854
r53 44 46 4.19024
r54 26 44 4.19742
r55 43 45 4.4015
r56 42 43 6.29612
r57 24 42 6.29612
r58 19 41 4.88263
r59 19 24 5.11582
r60 19 26 1.38478
r61 25 41 4.19742
r62 40 41 19.3796
r63 1 35 4.22396
r64 1 40 6.49795
r65 38 37 14.6259
r66 36 37 11.9048
r67 35 36 5.79936
r68 34 35 5.79936
r69 33 34 11.9048
r70 32 33 14.6259
r71 32 11 5.44221
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%13 vss 7 9 4 5 1
c1 1 vss 0.00828241f
c2 4 vss 0.00288478f
c3 5 vss 0.0017562f
r1 9 8 0.0308642
r2 5 8 0.154321
r3 4 1 0.154321
r4 7 4 0.0308642
r5 1 5 1e-3
.ends

.subckt PM_DFFLQx4_ASAP7_75t_R%Q vss 35 26 27 41 42 50 51 54 55 16 3 2 4 1 18
+ 17 14 13 15
c1 1 vss 0.00721849f
c2 2 vss 0.00717556f
c3 3 vss 0.00853352f
c4 4 vss 0.00849091f
c5 13 vss 0.00435816f
c6 14 vss 0.00443023f
c7 15 vss 0.00432066f
c8 16 vss 0.00442067f
c9 17 vss 0.00289023f
c10 18 vss 0.00315681f
c11 19 vss 0.00300626f
c12 20 vss 0.00300626f
c13 21 vss 0.0152963f
c14 22 vss 0.0151783f
c15 23 vss 0.00889638f
r1 55 53 0.0308642
r2 2 53 0.179012
r3 15 2 0.179012
r4 54 15 0.0308642
r5 2 47 19.3796
r6 51 49 0.0308642
r7 4 49 0.179012
r8 16 4 0.179012
r9 50 16 0.0308642
r10 18 45 4.64944
r11 18 47 3.01711
r12 4 43 19.3796
r13 43 44 9.32759
r14 22 43 8.86121
r15 22 45 10.4935
r16 20 38 2.48126
r17 20 44 7.66726
r18 42 40 0.0308642
r19 3 40 0.179012
r20 14 3 0.179012
r21 41 14 0.0308642
r22 37 38 6.8096
r23 36 37 5.66048
r24 35 36 0.97888
r25 35 34 0.6384
r26 33 34 5.49024
r27 23 33 6.97984
r28 3 31 19.3796
r29 19 32 7.66726
r30 19 23 2.48126
r31 31 32 9.32759
r32 30 31 8.86121
r33 21 29 4.64944
r34 21 30 10.4935
r35 17 29 3.01711
r36 1 17 19.3796
r37 27 25 0.0308642
r38 1 25 0.179012
r39 13 1 0.179012
r40 26 13 0.0308642
.ends


* End of included file DFFLQx4_ASAP7_75t_R.pex.sp.pex



*
.subckt DFFLQx4_ASAP7_75t_R VSS VDD CLK D Q
*
* VSS VSS
* VDD VDD
* CLK CLK
* D D
* Q Q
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
NM12 N_M12_d N_M12_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM13 N_M13_d N_M13_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM14 N_M14_d N_M14_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM15 N_M15_d N_M15_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM16 N_M16_d N_M16_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM17 VDD N_M17_g N_M17_s VDD pmos_rvt L=2e-08 nfin=2
NM18 N_M18_d N_M18_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM19 N_M19_d N_M19_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 nfin=3
NM21 N_M21_d N_M21_g N_M21_s VDD pmos_rvt L=2e-08 nfin=1
NM22 VDD N_M22_g N_M22_s VDD pmos_rvt L=2e-08 nfin=1
NM23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM24 N_M24_d N_M24_g N_M24_s VDD pmos_rvt L=2e-08 nfin=1
NM25 N_M25_d N_M25_g N_M25_s VDD pmos_rvt L=2e-08 nfin=1
NM26 VDD N_M26_g N_M26_s VDD pmos_rvt L=2e-08 nfin=1
NM27 N_M27_d N_M27_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM28 N_M28_d N_M28_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM29 N_M29_d N_M29_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM30 N_M30_d N_M30_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM31 N_M31_d N_M31_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM32 N_M32_d N_M32_g VDD VDD pmos_rvt L=2e-08 nfin=3
NM33 N_M33_d N_M33_g VDD VDD pmos_rvt L=2e-08 nfin=3


* .include "DFFLQx4_ASAP7_75t_R.pex.sp.pxi"

* Start of included file DFFLQx4_ASAP7_75t_R.pex.sp.pxi
x_PM_DFFLQx4_ASAP7_75t_R%CLK vss CLK N_M0_g N_M17_g N_CLK_3 N_CLK_5 N_CLK_7
+ N_CLK_1 N_CLK_8 N_CLK_6 N_CLK_4 PM_DFFLQx4_ASAP7_75t_R%CLK
x_PM_DFFLQx4_ASAP7_75t_R%14 vss N_M21_d N_M22_s N_14_4 N_14_1 N_14_5
+ PM_DFFLQx4_ASAP7_75t_R%14
cc_1 N_14_4 N_4_10 0.000106089f
cc_2 N_14_1 N_4_3 0.000800105f
cc_3 N_14_5 N_4_10 0.00102275f
cc_4 N_14_1 N_4_18 0.00190472f
cc_5 N_14_5 N_4_18 0.00655165f
cc_6 N_14_4 N_4_18 0.0227223f
cc_7 N_14_4 N_6_11 0.0139038f
cc_8 N_14_5 N_7_10 0.0186213f
cc_9 N_14_1 N_8_19 0.000397231f
cc_10 N_14_1 N_8_17 0.000404452f
cc_11 N_14_4 N_8_3 0.000508354f
cc_12 N_14_1 N_8_16 0.00259891f
x_PM_DFFLQx4_ASAP7_75t_R%16 vss N_M4_d N_M5_s N_16_1 PM_DFFLQx4_ASAP7_75t_R%16
cc_13 N_16_1 N_4_18 0.00756851f
cc_14 N_16_1 N_7_10 0.00767709f
x_PM_DFFLQx4_ASAP7_75t_R%17 vss N_M19_d N_M20_s N_17_1 PM_DFFLQx4_ASAP7_75t_R%17
cc_15 N_17_1 N_4_17 0.0168092f
cc_16 N_17_1 N_D_3 0.0166346f
x_PM_DFFLQx4_ASAP7_75t_R%D vss D N_M2_g N_M19_g N_D_3 N_D_1 N_D_6 N_D_5 N_D_4
+ PM_DFFLQx4_ASAP7_75t_R%D
cc_17 N_D_3 N_4_27 9.63616e-20
cc_18 N_D_3 N_4_33 9.85815e-20
cc_19 N_D_3 N_4_34 0.000904788f
cc_20 N_D_1 N_4_2 0.00227663f
cc_21 N_D_6 N_4_36 0.000984234f
cc_22 N_D_6 N_4_34 0.00426818f
cc_23 N_D_3 N_4_17 0.00509496f
x_PM_DFFLQx4_ASAP7_75t_R%18 vss N_M25_d N_M26_s N_18_1 PM_DFFLQx4_ASAP7_75t_R%18
cc_24 N_18_1 N_4_20 0.0075837f
cc_25 N_18_1 N_9_9 0.00764497f
x_PM_DFFLQx4_ASAP7_75t_R%8 vss N_M6_g N_M23_g N_M3_d N_M4_s N_M20_d N_M21_s
+ N_8_10 N_8_18 N_8_13 N_8_3 N_8_19 N_8_16 N_8_11 N_8_1 N_8_20 N_8_4 N_8_12
+ N_8_17 N_8_9 N_8_14 N_8_15 PM_DFFLQx4_ASAP7_75t_R%8
cc_26 N_8_10 N_4_35 0.000133674f
cc_27 N_8_10 N_4_17 0.000138016f
cc_28 N_8_10 N_4_4 0.000168689f
cc_29 N_8_10 N_4_34 0.0001841f
cc_30 N_8_18 N_4_35 0.000222311f
cc_31 N_8_13 N_4_17 0.0238447f
cc_32 N_8_3 N_4_34 0.00155505f
cc_33 N_8_3 N_4_2 0.000303936f
cc_34 N_8_19 N_4_35 0.0027163f
cc_35 N_8_16 N_4_35 0.000417315f
cc_36 N_8_11 N_4_18 0.00542819f
cc_37 N_8_1 N_4_10 0.00202323f
cc_38 N_8_20 N_4_10 0.000586475f
cc_39 N_8_4 N_4_18 0.000614234f
cc_40 N_8_12 N_4_2 0.000737022f
cc_41 N_8_19 N_4_3 0.001006f
cc_42 N_8_17 N_4_34 0.00140665f
cc_43 N_8_17 N_4_36 0.00150295f
cc_44 N_8_3 N_4_17 0.0016875f
cc_45 N_8_20 N_4_35 0.00319579f
cc_46 N_8_9 N_4_10 0.00421462f
cc_47 N_8_12 N_4_17 0.00961059f
cc_48 N_8_9 N_4_19 0.0118227f
cc_49 N_8_10 N_4_18 0.0308966f
cc_50 N_8_3 N_D_5 0.00040237f
cc_51 N_8_17 N_D_5 0.00159246f
cc_52 N_8_17 N_6_20 0.000280453f
cc_53 N_8_19 N_6_20 0.00200151f
cc_54 N_8_13 N_6_11 0.00540805f
cc_55 N_8_14 N_6_20 0.0004313f
cc_56 N_8_4 N_6_1 0.00084257f
cc_57 N_8_4 N_6_11 0.0010092f
cc_58 N_8_3 N_6_11 0.00103521f
cc_59 N_8_18 N_6_20 0.00104796f
cc_60 N_8_20 N_6_22 0.00144143f
cc_61 N_8_12 N_6_1 0.0016078f
cc_62 N_8_19 N_6_22 0.00219139f
cc_63 N_8_15 N_6_20 0.00257847f
cc_64 N_8_10 N_6_11 0.00938959f
cc_65 N_8_12 N_6_11 0.010492f
cc_66 N_8_11 N_6_11 0.0443904f
cc_67 N_8_9 N_7_11 0.00633579f
cc_68 N_8_4 N_7_1 0.000329478f
cc_69 N_8_20 N_7_14 0.000463724f
cc_70 N_8_20 N_7_1 0.000887798f
cc_71 N_8_1 N_7_16 0.000978364f
cc_72 N_8_20 N_7_19 0.00100329f
cc_73 N_8_18 N_7_16 0.00108464f
cc_74 N_8_1 N_7_10 0.00111784f
cc_75 N_8_9 N_7_3 0.00113449f
cc_76 N_8_9 N_7_1 0.0011549f
cc_77 N_8_9 N_7_12 0.00624089f
cc_78 N_8_20 N_7_16 0.00668089f
cc_79 N_8_9 N_7_10 0.0290395f
x_PM_DFFLQx4_ASAP7_75t_R%4 vss N_M1_g N_M18_g N_M20_g N_M4_g N_M7_g N_M25_g
+ N_M0_s N_M17_s N_4_23 N_4_24 N_4_26 N_4_27 N_4_9 N_4_8 N_4_33 N_4_21 N_4_22
+ N_4_32 N_4_31 N_4_1 N_4_30 N_4_36 N_4_28 N_4_16 N_4_34 N_4_2 N_4_17 N_4_4
+ N_4_5 N_4_35 N_4_3 N_4_10 N_4_18 N_4_20 N_4_19 PM_DFFLQx4_ASAP7_75t_R%4
cc_80 N_4_23 N_CLK_3 7.93955e-20
cc_81 N_4_24 N_CLK_3 0.000221911f
cc_82 N_4_26 N_CLK_3 0.000224634f
cc_83 N_4_27 N_CLK_3 0.000240257f
cc_84 N_4_9 N_CLK_3 0.00105993f
cc_85 N_4_8 N_CLK_3 0.00112714f
cc_86 N_4_33 N_CLK_3 0.000293586f
cc_87 N_4_21 N_CLK_3 0.0110378f
cc_88 N_4_22 N_CLK_3 0.0110339f
cc_89 N_4_32 N_CLK_3 0.000603004f
cc_90 N_4_31 N_CLK_3 0.000684059f
cc_91 N_4_1 N_CLK_5 0.000785167f
cc_92 N_4_30 N_CLK_7 0.000863219f
cc_93 N_4_32 N_CLK_1 0.000880698f
cc_94 N_4_31 N_CLK_8 0.00134256f
cc_95 N_4_36 N_CLK_5 0.00156473f
cc_96 N_4_28 N_CLK_6 0.00183012f
cc_97 N_4_32 N_CLK_6 0.00202601f
cc_98 N_4_30 N_CLK_4 0.00213502f
cc_99 N_4_26 N_CLK_5 0.00245511f
cc_100 N_4_24 N_CLK_5 0.00250974f
cc_101 N_4_32 N_CLK_4 0.00318913f
cc_102 N_4_1 N_CLK_1 0.0032742f
cc_103 N_4_16 N_CLK_3 0.0354738f
x_PM_DFFLQx4_ASAP7_75t_R%6 vss N_M3_g N_M21_g N_M8_g N_M24_g N_M1_d N_M18_d
+ N_6_19 N_6_5 N_6_6 N_6_18 N_6_17 N_6_14 N_6_12 N_6_16 N_6_13 N_6_22 N_6_11
+ N_6_2 N_6_21 N_6_20 N_6_1 N_6_15 PM_DFFLQx4_ASAP7_75t_R%6
cc_104 N_6_19 N_CLK_7 0.000143281f
cc_105 N_6_5 N_CLK_7 0.000466899f
cc_106 N_6_6 N_CLK_7 0.00019453f
cc_107 N_6_18 N_CLK_7 0.00117928f
cc_108 N_6_17 N_CLK_7 0.00222765f
cc_109 N_6_14 N_4_8 9.35086e-20
cc_110 N_6_14 N_4_31 5.20113e-20
cc_111 N_6_14 N_4_1 5.35581e-20
cc_112 N_6_14 N_4_9 5.41537e-20
cc_113 N_6_18 N_4_24 5.83114e-20
cc_114 N_6_5 N_4_28 7.46344e-20
cc_115 N_6_5 N_4_16 0.000765077f
cc_116 N_6_17 N_4_30 0.000148448f
cc_117 N_6_12 N_4_4 0.000190372f
cc_118 N_6_16 N_4_26 0.000229425f
cc_119 N_6_12 N_4_5 0.000244854f
cc_120 N_6_18 N_4_26 0.00461521f
cc_121 N_6_13 N_4_16 0.0110842f
cc_122 N_6_22 N_4_35 0.000886896f
cc_123 N_6_5 N_4_1 0.000398553f
cc_124 N_6_6 N_4_26 0.00042788f
cc_125 N_6_11 N_4_3 0.000469405f
cc_126 N_6_2 N_4_10 0.00244952f
cc_127 N_6_21 N_4_10 0.00050147f
cc_128 N_6_22 N_4_34 0.000514487f
cc_129 N_6_17 N_4_27 0.00055977f
cc_130 N_6_20 N_4_36 0.000561126f
cc_131 N_6_19 N_4_36 0.00069675f
cc_132 N_6_5 N_4_32 0.000849161f
cc_133 N_6_1 N_4_2 0.00244003f
cc_134 N_6_19 N_4_33 0.000975834f
cc_135 N_6_6 N_4_16 0.00111465f
cc_136 N_6_20 N_4_34 0.00305483f
cc_137 N_6_11 N_4_18 0.00330642f
cc_138 N_6_19 N_4_27 0.00343117f
cc_139 N_6_12 N_4_10 0.00375614f
cc_140 N_6_12 N_4_20 0.00552826f
cc_141 N_6_11 N_4_17 0.00683922f
cc_142 N_6_12 N_4_19 0.0171396f
cc_143 N_6_22 N_4_36 0.0253229f
cc_144 N_6_14 N_4_16 0.0391787f
cc_145 N_6_16 N_D_5 0.00102181f
cc_146 N_6_22 N_D_6 0.001116f
cc_147 N_6_15 N_D_4 0.00126396f
cc_148 N_6_19 N_D_6 0.00810225f
x_PM_DFFLQx4_ASAP7_75t_R%7 vss N_M5_g N_M22_g N_M6_d N_M7_s N_M23_d N_M24_s
+ N_7_3 N_7_1 N_7_4 N_7_12 N_7_13 N_7_17 N_7_19 N_7_11 N_7_10 N_7_18 N_7_14
+ N_7_16 PM_DFFLQx4_ASAP7_75t_R%7
cc_149 N_7_3 N_4_3 0.000104964f
cc_150 N_7_3 N_4_35 0.000248954f
cc_151 N_7_3 N_4_10 0.000337308f
cc_152 N_7_1 N_4_18 0.000694141f
cc_153 N_7_4 N_4_10 0.00652176f
cc_154 N_7_12 N_4_19 0.00763052f
cc_155 N_7_13 N_4_19 0.00766482f
cc_156 N_7_17 N_4_35 0.000342067f
cc_157 N_7_17 N_4_10 0.000479534f
cc_158 N_7_4 N_4_4 0.000871237f
cc_159 N_7_19 N_4_10 0.00163986f
cc_160 N_7_4 N_4_19 0.00229355f
cc_161 N_7_11 N_4_19 0.00629449f
cc_162 N_7_10 N_4_18 0.01371f
cc_163 N_7_3 N_4_19 0.0291213f
cc_164 N_7_13 N_6_21 0.000154464f
cc_165 N_7_13 N_6_22 0.000213192f
cc_166 N_7_19 N_6_2 0.000561187f
cc_167 N_7_18 N_6_21 0.000255642f
cc_168 N_7_19 N_6_21 0.00453428f
cc_169 N_7_14 N_6_21 0.000751376f
cc_170 N_7_16 N_6_22 0.00272402f
cc_171 N_7_13 N_6_12 0.0155769f
x_PM_DFFLQx4_ASAP7_75t_R%9 vss N_M9_g N_M26_g N_M10_d N_M27_d N_9_9 N_9_14
+ N_9_18 N_9_4 N_9_3 N_9_1 N_9_17 N_9_12 N_9_15 N_9_16 N_9_11 N_9_10
+ PM_DFFLQx4_ASAP7_75t_R%9
cc_172 N_9_9 N_4_10 0.000207783f
cc_173 N_9_9 N_4_5 0.000410438f
cc_174 N_9_9 N_4_20 0.0128917f
x_PM_DFFLQx4_ASAP7_75t_R%11 vss N_M13_g N_M30_g N_M14_g N_M31_g N_M15_g N_M32_g
+ N_M16_g N_M33_g N_M11_d N_M12_d N_M28_d N_M29_d N_11_14 N_11_18 N_11_19
+ N_11_20 N_11_21 N_11_4 N_11_13 N_11_9 N_11_3 N_11_1 N_11_10 N_11_15 N_11_17
+ N_11_11 N_11_22 N_11_12 PM_DFFLQx4_ASAP7_75t_R%11
cc_175 N_11_14 N_10_13 0.0591183f
cc_176 N_11_14 N_10_2 0.00614197f
cc_177 N_11_14 N_10_28 0.00033503f
cc_178 N_11_18 N_10_28 0.000443201f
cc_179 N_11_19 N_10_28 0.000475936f
cc_180 N_11_20 N_10_2 0.000482763f
cc_181 N_11_21 N_10_2 0.000588306f
cc_182 N_11_4 N_10_2 0.000629649f
cc_183 N_11_19 N_10_29 0.000699516f
cc_184 N_11_13 N_10_13 0.0114744f
cc_185 N_11_4 N_10_28 0.00115414f
cc_186 N_11_9 N_10_13 0.00175093f
cc_187 N_11_3 N_10_13 0.00175098f
cc_188 N_11_4 N_10_13 0.00190878f
cc_189 N_11_13 N_10_12 0.018837f
cc_190 N_11_14 N_10_12 0.0496111f
x_PM_DFFLQx4_ASAP7_75t_R%15 vss N_M8_d N_M9_s N_15_1 N_15_5 N_15_4
+ PM_DFFLQx4_ASAP7_75t_R%15
cc_191 N_15_1 N_4_20 0.000699534f
cc_192 N_15_5 N_4_20 0.00667193f
cc_193 N_15_4 N_4_20 0.0257324f
cc_194 N_15_4 N_6_12 0.0148658f
cc_195 N_15_1 N_9_9 0.000886654f
cc_196 N_15_5 N_9_9 0.0149494f
cc_197 N_15_1 N_10_14 0.000319165f
cc_198 N_15_1 N_10_21 0.000417678f
cc_199 N_15_1 N_10_22 0.000546458f
cc_200 N_15_4 N_10_5 0.000557441f
cc_201 N_15_1 N_10_17 0.00237587f
x_PM_DFFLQx4_ASAP7_75t_R%10 vss N_M10_g N_M27_g N_M24_d N_M25_s N_M11_g N_M28_g
+ N_M12_g N_M29_g N_M7_d N_M8_s N_10_18 N_10_16 N_10_6 N_10_14 N_10_24 N_10_22
+ N_10_23 N_10_15 N_10_5 N_10_21 N_10_2 N_10_19 N_10_27 N_10_20 N_10_28 N_10_26
+ N_10_11 N_10_1 N_10_17 N_10_25 N_10_29 N_10_13 N_10_12
+ PM_DFFLQx4_ASAP7_75t_R%10
cc_202 N_10_18 N_4_10 0.000194235f
cc_203 N_10_16 N_4_10 0.000205714f
cc_204 N_10_6 N_4_10 0.000209205f
cc_205 N_10_14 N_4_19 0.00657233f
cc_206 N_10_24 N_4_5 0.000358043f
cc_207 N_10_22 N_4_10 0.000479195f
cc_208 N_10_23 N_4_10 0.000564991f
cc_209 N_10_6 N_4_20 0.000929901f
cc_210 N_10_15 N_4_5 0.00131971f
cc_211 N_10_15 N_4_10 0.00211574f
cc_212 N_10_5 N_4_19 0.00946297f
cc_213 N_10_15 N_4_20 0.0166976f
cc_214 N_10_5 N_6_22 0.000116286f
cc_215 N_10_24 N_6_21 0.000128191f
cc_216 N_10_6 N_6_12 0.000136627f
cc_217 N_10_15 N_6_12 0.00644126f
cc_218 N_10_14 N_6_12 0.00654164f
cc_219 N_10_16 N_6_21 0.000372398f
cc_220 N_10_22 N_6_21 0.00414507f
cc_221 N_10_23 N_6_21 0.000502311f
cc_222 N_10_5 N_6_2 0.000506838f
cc_223 N_10_18 N_6_21 0.000510042f
cc_224 N_10_22 N_6_2 0.000528325f
cc_225 N_10_21 N_6_21 0.00059559f
cc_226 N_10_21 N_6_22 0.00100761f
cc_227 N_10_5 N_6_12 0.0187773f
cc_228 N_10_16 N_7_3 0.000187116f
cc_229 N_10_15 N_7_3 0.00043998f
cc_230 N_10_14 N_7_11 0.000477045f
cc_231 N_10_16 N_7_4 0.000263775f
cc_232 N_10_6 N_7_4 0.000711693f
cc_233 N_10_16 N_7_19 0.000565186f
cc_234 N_10_15 N_7_4 0.000574823f
cc_235 N_10_21 N_7_18 0.000596151f
cc_236 N_10_21 N_7_14 0.00152352f
cc_237 N_10_5 N_7_3 0.00350541f
cc_238 N_10_2 N_9_9 0.000177797f
cc_239 N_10_19 N_9_9 0.000212886f
cc_240 N_10_27 N_9_9 0.000229167f
cc_241 N_10_20 N_9_14 0.000238481f
cc_242 N_10_28 N_9_18 0.00613256f
cc_243 N_10_2 N_9_18 0.000366746f
cc_244 N_10_26 N_9_4 0.000372271f
cc_245 N_10_20 N_9_18 0.00127277f
cc_246 N_10_11 N_9_3 0.000396596f
cc_247 N_10_11 N_9_4 0.000538516f
cc_248 N_10_1 N_9_1 0.000606584f
cc_249 N_10_26 N_9_17 0.000689645f
cc_250 N_10_17 N_9_12 0.000791346f
cc_251 N_10_25 N_9_15 0.000831811f
cc_252 N_10_22 N_9_1 0.00097353f
cc_253 N_10_1 N_9_9 0.00109115f
cc_254 N_10_27 N_9_16 0.00112138f
cc_255 N_10_11 N_9_1 0.00118356f
cc_256 N_10_20 N_9_17 0.00120374f
cc_257 N_10_27 N_9_18 0.00135282f
cc_258 N_10_24 N_9_15 0.0014095f
cc_259 N_10_29 N_9_18 0.00177276f
cc_260 N_10_11 N_9_11 0.00655455f
cc_261 N_10_11 N_9_10 0.0065307f
cc_262 N_10_22 N_9_15 0.00457643f
cc_263 N_10_11 N_9_9 0.0307605f
x_PM_DFFLQx4_ASAP7_75t_R%13 vss N_M2_d N_M3_s N_13_4 N_13_5 N_13_1
+ PM_DFFLQx4_ASAP7_75t_R%13
cc_264 N_13_4 N_4_34 0.000183325f
cc_265 N_13_4 N_4_2 0.00193951f
cc_266 N_13_4 N_4_17 0.0721698f
cc_267 N_13_4 N_D_6 0.000705735f
cc_268 N_13_4 N_D_3 0.0356698f
cc_269 N_13_5 N_6_20 0.000277373f
cc_270 N_13_5 N_6_1 0.000625669f
cc_271 N_13_5 N_6_11 0.0342422f
cc_272 N_13_1 N_8_11 0.000586211f
cc_273 N_13_1 N_8_4 0.00106466f
cc_274 N_13_1 N_8_10 0.00260605f
x_PM_DFFLQx4_ASAP7_75t_R%Q vss Q N_M13_d N_M14_d N_M15_d N_M16_d N_M32_d
+ N_M33_d N_M30_d N_M31_d N_Q_16 N_Q_3 N_Q_2 N_Q_4 N_Q_1 N_Q_18 N_Q_17 N_Q_14
+ N_Q_13 N_Q_15 PM_DFFLQx4_ASAP7_75t_R%Q
cc_275 N_Q_16 N_11_1 0.0107167f
cc_276 N_Q_16 N_11_21 0.000607748f
cc_277 N_Q_16 N_11_20 0.000608063f
cc_278 N_Q_16 N_11_10 0.0016379f
cc_279 N_Q_16 N_11_15 0.000981293f
cc_280 N_Q_16 N_11_17 0.000990233f
cc_281 N_Q_3 N_11_11 0.0015716f
cc_282 N_Q_2 N_11_22 0.00161993f
cc_283 N_Q_4 N_11_11 0.00166384f
cc_284 N_Q_1 N_11_10 0.00200608f
cc_285 N_Q_2 N_11_10 0.00207915f
cc_286 N_Q_18 N_11_21 0.00229514f
cc_287 N_Q_17 N_11_20 0.00233414f
cc_288 N_Q_14 N_11_12 0.0102799f
cc_289 N_Q_13 N_11_10 0.0180597f
cc_290 N_Q_14 N_11_11 0.0542992f
cc_291 N_Q_16 N_11_11 0.0182403f
cc_292 N_Q_15 N_11_9 0.0182531f
cc_293 N_Q_13 N_11_9 0.0462247f
cc_294 N_Q_15 N_11_10 0.0463766f
cc_295 N_Q_16 N_11_12 0.0496881f


* End of included file DFFLQx4_ASAP7_75t_R.pex.sp.pxi
.ends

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
