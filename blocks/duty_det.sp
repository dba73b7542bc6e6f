* duty_det: averaging duty detector of the duty-cycle corrector (RC average of the clock against
* vdd/2, static preamplifier, StrongARM latch on the falling clk edge, NAND SR latch)
*
* Ports: in clk hi vdd vss
*   in    clk_out: the corrected 5.0 GHz rail-to-rail clock (20-35 ps edges) that also drives the
*         link. Its only load here is R1, 40 kohm to a node that sits at the clock's mean (no gate,
*         no diffusion): 0.81-1.35 fF of charge per period over vdd (cin_ff of the design deck, the
*         seven points below), some 3 uW of (vdd/2)^2 / R1 from the clock's driver.
*   clk   clk_ref: the buffered 312.5 MHz reference (refbuf's out). Its only load is one inverter of
*         2 n + 2 p fins (Nmcn/Nmcp): 0.19-0.26 fF of charge per reference period over vdd (cclk_ff).
*   hi    1 when the mean of in is above vdd/2 (duty above 50 %). The FALLING edge of clk decides:
*         hi crosses vdd/2 170-300 ps after clk's falling 50 % crossing (hi_delay_ps, largest over the
*         bisection points, which include inputs within 0.01 % of duty of the threshold) and holds,
*         through an SR latch, until the next falling edge; it is steady for at least 1.3 ns before
*         each rising clk edge, where the logic's first synchroniser flop samples it. Full swing; it
*         drives a kit BUFx2 input and 2 fF of wire (a 2 + 2 fin output inverter).
*   vdd, vss  the one supply.
*
* Topology:
*   1. Averager: in -R1- a1 -R2- a2 with C1 on a1 and C2 (plus the preamplifier's gate) on a2, two
*      poles. v(a2) is the mean of in, vdd times its duty as area (see "Not met" for how that
*      differs from the duty at the vdd/2 crossing), with a 5 GHz ripple of a few mV.
*   2. Reference: vdd/2 from Rrt/Rrb (80 kohm each: a Thevenin resistance of 40 kohm, equal to R1)
*      into a copy of the ladder (C1r, R2r, C2r) and the preamplifier's other gate, so that r2 and a2
*      see the same network: the kick-back of the comparator, common to both, cancels. The resistors
*      are ideal and equal, so vdd/2 is exact and has no mismatch.
*      Why vdd/2 and not the complement's average (the page of blocks and ports speaks of "RC averages
*      of the clock and its complement"): the mean of an ideal complement is vdd minus the mean of in,
*      so comparing the two means is comparing the mean of in with vdd/2; an inverter that made the
*      complement would add its own switching-point mismatch to the threshold, 0.14-0.55 % (sigma) of
*      duty at 2 to 12 fins a device (scratch run, docs/notes/duty-det-design.md), as much as the
*      whole budget. The price is half the signal: vdd per unit of duty, 6.7 mV per 1 % at slow.
*   3. Preamplifier, static: Nmqa (gate a2, drain pn) and Nmqr (gate r2, drain pp), common source cs
*      with tail resistor Rtl, loads Rla/Rlr (ideal resistors: no load mismatch). It keeps the
*      StrongARM's switching gate charge off the RC nodes (with the StrongARM on a2/r2 directly they
*      moved by some 90 mV at every clk edge and held a memory of the last decision), and divides
*      the StrongARM's offset by its gain, 8.5 at typical (AC analysis), gm * RL 7.8-10.7 over the
*      corners and temperatures (op).
*      Cd between pp and pn filters the differential 5 GHz ripple after the gain (0.80 mV referred to
*      the input without it, 0.33 mV with it, AC analysis at typical, clk high); the common mode, which
*      carries the kick-back, is not slowed by it.
*   4. StrongARM, clocked by ck = not(clk) (Nmcn/Nmcp): evaluates while clk is low, precharges while
*      clk is high. Nmt tail (gate ck); Nmi1 (gate pp) -> x1, Nmi2 (gate pn) -> x2; regenerative pair
*      Nmn1/Nmn2 (oa -> x1, ob -> x2) and Nmp1/Nmp2; precharge Nmra/Nmrb (oa/ob) and Nmrx1/Nmrx2
*      (x1/x2). a2 > r2: pn below pp, x1 and oa fall first, oa = 0, ob = 1.
*   5. NAND SR latch, la = nand(ob, lb), lb = nand(oa, la): holds the decision while oa = ob = 1
*      (precharge). oa = 0 gives lb = 1, la = 0, hi = not(la) = 1 (Nmon/Nmop).
*
* Sizes and why (mismatch rule of the specification: sigma = 1.2 mV um / sqrt(nfin * 0.0705 um * L)):
*   R1 40 kohm: the load on clk_out. R1 draws (vdd/2)/R1 from the clock's driver each half period and
*     shifts the clock's high and low levels by that times the driver's p and n resistances; with the
*     design deck's driver that moved the clock's mean against its crossing duty by 0.06 % at 40 kohm,
*     0.12 % at 20 kohm, 0.24 % at 10 kohm (scratch run, typical). C1 10 fF, R2 22 kohm, C2 1 fF (a2
*     also carries the preamplifier's gate, 13 fF at typical): a two-pole ladder sized, with the gate,
*     for settling within 0.1 % of duty some 10 ns after a 12 % step (16 trim codes at 0.75 % a code);
*     measured 8.2-10.5 ns (below). A three-pole ladder with 0.4 mV of ripple at the gate took 12.5-
*     15.5 ns: the gate, not the number of poles, limits the speed at this R1 (linear ladder model).
*   Rrt = Rrb 80 kohm: Thevenin 40 kohm = R1 (above); 4.4 uA from vdd at typical.
*   Nmqa/Nmqr 64 fins, L = 500 nm, slvt: the offset. sigma a device 0.80 mV, 1.13 mV for the pair, which
*     is most of the detector's; the trip point moves 1.0 mV per mV of either's threshold (scratch
*     DC-input runs, every corner). slvt: the input common mode is vdd/2 (0.33 V at slow), where rvt
*     (threshold 0.35 V at ss 105 C) would be off. The gate is 13 fF (typical; 10 at slow, 17-18 at
*     fast; op at vdd/2), and it sets the ladder's speed: the pair's area is the trade between offset and
*     settling. L = 500 nm is far from the kit's 20 nm; the BSIM-CMG card is used as it is there.
*   Rla = Rlr 100 kohm, Rtl 25 kohm: 3.1 uA a side at typical (2.1-5.0 over the corners and
*     temperatures), a drop of 0.26-0.40 V on each load, which leaves pp/pn at 0.34-0.41 V for the
*     StrongARM's slvt inputs and gives the gain above; the output pole for the common mode (100 kohm,
*     some 4 fF) recovers from the StrongARM's kick-back well within the 1.6 ns precharge.
*   Cd 2 fF: the ripple (above) against 1 ns of settling (8.6/10.8 to 9.5/12.1 ns in the AC and step
*     analysis of the preamplifier's output with clk high / low; 4 fF would give 0.21 mV and 10.7/13.5 ns).
*   Nmi1/Nmi2 24 fins, L = 200 nm, slvt: 2.06 mV a device; the trip point moves 0.11-0.15 mV per mV
*     (the preamplifier's gain divides it). Nmn1/Nmn2 6 fins, L = 60 nm: 7.5 mV a device, 0.022-0.031
*     mV per mV. Nmp1/Nmp2 2 fins, L = 40 nm: 0.001-0.004 mV per mV. Every other device moved the trip
*     point by less than 0.002 mV per mV (scratch DC-input runs at typical of a first sizing).
*   Nmt 4 fins rvt: a full-swing gate; the input pairs set the speed. Precharge devices 2 fins: oa, ob,
*     x1, x2 precharge within the 1.6 ns high phase with a wide margin. NAND latch 1 fin a device, as
*     in bbpd (small, state-dependent loads on oa/ob); output inverter 2 fins into the BUFx2 and 2 fF.
*   Nmcn/Nmcp 2 fins: drive the tail and the four precharge gates (about 12 fins) with clean edges,
*     and keep the load on clk_ref at 0.2-0.26 fF.
* Wire load: 0.15 fF on every net inside the block (a1 a2 r1 r2 cs pp pn ck tail x1 x2 oa ob la lb
*   nq nqb). Junction areas on every device. 25 transistors.
*
* Measured with benches/duty_det_check.sp and benches/duty_det_sweep.py (schematic, 1 ps largest
*   step; at typical 0.5 ps moved the threshold by 0.001 % of duty). in from the kit INVx4's devices
*   through the link load; "threshold" is the duty of in at which hi flips (bisection to 0.016 %);
*   "mean" is the mean of in over vdd at that point (what the detector holds at 50 %):
*     corner, temperature   threshold %  mean %   in rise/fall ps   supply uA
*     typical 25 C          50.358       49.971   16.2 / 13.4       12.6
*     typical 0 C           50.334       49.970   15.6 / 13.0       12.4
*     typical 105 C         50.419       49.971   18.0 / 14.4       13.4
*     slow 105 C            50.758       49.972   25.6 / 19.0       10.4
*     slow 0 C              50.594       49.991   22.1 / 17.2        9.5
*     fast 0 C              50.115       49.931   12.1 / 10.7       16.5
*     fast 105 C            50.126       49.899   13.7 / 11.7       17.8
*   The detector's own systematic offset (the mean at the threshold, less 50 %) is -0.10 to -0.01 %
*   of duty: kick-back and the ripple's phase at the compare instant (at typical, the 5 GHz clock
*   delayed by 0, 50, 100, 150 ps against clk gave a mean of 49.971, 49.970, 50.034, 50.034 %).
*   Settling within 0.1 % of duty after a 12 % step of duty (up / down), from the step: typical
*   8.8 / 10.3 ns, slow 9.5 / 10.5 ns, fast 8.2 / 10.1 ns. With the final duty 0.1 % from the
*   threshold every decision from 12.6 ns after the step on is right, at all three corners, and at
*   0.03 % from 12.6 / 15.8 ns on (typical): a memory of the last decision, if any, is below 0.03 %.
*   Ripple at 5 GHz: v(a2) - v(r2) +-3.5 mV (typical, transient); referred to the preamplifier's
*   input at the StrongARM, after Cd, 0.33 mV (AC analysis), 0.05 % of duty.
*   Mismatch (delvtrand on every device by the rule, numpy default_rng seeds 1-12):
*     corner    threshold: mean  sigma          range           mean of in: sigma  range
*     typical   50.344 %         0.205 % 0.41 ps  49.770-50.563 %  0.198 %        49.400-50.161 %
*     slow      50.742 %         0.220 % 0.44 ps  50.134-50.981 %  0.224 %        49.333-50.196 %
*   (sigma in ps: of the high time at 5 GHz; the lowest seed, 3, draws 3.7 mV between the
*   preamplifier's devices, 3.2 sigma of the pair; without it the sample sigma is 0.10-0.11 %);
*   by the per-device sensitivities (scratch DC-input runs), sigma 1.21 mV = 0.17 % of duty = 0.34 ps
*   of high time at typical, 1.26 mV = 0.19 % = 0.38 ps at slow, 1.20 mV = 0.16 % = 0.33 ps at fast,
*   1.13 mV of it from the preamplifier's pair.
*   Supply current 9.5-17.8 uA (6.3 to 13 uW): the preamplifier 4.3-10 uA, the reference divider
*   3.5-5.7 uA, the StrongARM and latch the rest; R1's current is drawn from in's driver (above).
* Not met / open:
*   - The detector holds the clock's MEAN at 50 %. With unequal edges the mean is not the duty at the
*     vdd/2 crossing: with the design deck's driver (the kit INVx4's equal p and n fins, rise slower
*     than fall) the crossing duty at the threshold is 50.12-50.76 %, about (rise - fall) / (4 T) above
*     the mean (rise and fall 20-80 %, T the period). With 4 p fins a finger in the driver (equal
*     edges) it is 50.004 % at typical and 50.146 % at slow. This comes from clk_out's driver, not from
*     the detector: the corrector's output stage should have equal edges, or its bench should state
*     which duty it holds.
*   - The settling (8-10.5 ns) is at the slow end of the 5-10 ns aimed for; with the logic's default
*     wait (dcc_wait = 3, 32 reference periods) it does not matter; with dcc_wait = 1 (8 periods: the
*     decision read was made some 17 ns after the trim changed) it fits; with dcc_wait = 0 (4 periods,
*     some 4.8 ns) it does not.
*   - The operating point of a deck that holds the block may fail where the SR latch is bistable
*     (the design deck's did at fast, 0 C, until .ic preset la = 0, lb = vdd).
*   - Not run in the design deck: wire_scale 2, supply noise. The real corrector driving in, under
*     mismatch, is bench dcc's (signoff/dcc.toml); the closed loop with the block in, bench loop's.
*
.subckt duty_det in clk hi vdd vss
* 1 and 2, stage by stage: the averager (R1 C1, R2 C2: in -> a1 -> a2) and the reference
* (Rrt/Rrb: vdd/2 at a source resistance of 80k || 80k = R1, then C1r, R2r C2r: r1 -> r2)
R1 in a1 {40k*res_scale}
C1 a1 vss {10f*cap_scale}
Rrt vdd r1 {80k*res_scale}
Rrb r1 vss {80k*res_scale}
C1r r1 vss {10f*cap_scale}
R2 a1 a2 {22k*res_scale}
C2 a2 vss {1f*cap_scale}
R2r r1 r2 {22k*res_scale}
C2r r2 vss {1f*cap_scale}
* differential ripple filter between the preamplifier outputs
Cd pp pn {2f*cap_scale}
* 3. preamplifier: slvt pair, ideal load and tail resistors
Nmqa pn a2 cs vss nmos_slvt l=500n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmqr pp r2 cs vss nmos_slvt l=500n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Rla vdd pn {100k*res_scale}
Rlr vdd pp {100k*res_scale}
Rtl cs vss {25k*res_scale}
* clock inverter: ck = not(clk); the StrongARM evaluates while clk is low
Nmcn ck clk vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmcp ck clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* 4. StrongARM: tail, input pair (gate pp -> x1/oa, gate pn -> x2/ob), regenerative pairs, precharge
Nmt tail ck vss vss nmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nmi1 x1 pp tail vss nmos_slvt l=200n nfin=24 asej={24*0.73e-15} adej={24*0.73e-15} psej={24*54e-9} pdej={24*54e-9}
Nmi2 x2 pn tail vss nmos_slvt l=200n nfin=24 asej={24*0.73e-15} adej={24*0.73e-15} psej={24*54e-9} pdej={24*54e-9}
Nmn1 oa ob x1 vss nmos_rvt l=60n nfin=6 asej={6*0.73e-15} adej={6*0.73e-15} psej={6*54e-9} pdej={6*54e-9}
Nmn2 ob oa x2 vss nmos_rvt l=60n nfin=6 asej={6*0.73e-15} adej={6*0.73e-15} psej={6*54e-9} pdej={6*54e-9}
Nmp1 oa ob vdd vdd pmos_rvt l=40n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmp2 ob oa vdd vdd pmos_rvt l=40n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmra oa ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmrb ob ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmrx1 x1 ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmrx2 x2 ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* 5. NAND SR latch: la = nand(ob, lb), lb = nand(oa, la)
Nmlp1 la ob vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmlp2 la lb vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmln2 la lb nq vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmln1 nq ob vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmlp3 lb oa vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmlp4 lb la vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmln4 lb la nqb vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmln3 nqb oa vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
* output inverter: hi = not(la)
Nmon hi la vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmop hi la vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* stated local wire loads
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
Cw_r1 r1 vss {0.15f*wire_scale*cap_scale}
Cw_r2 r2 vss {0.15f*wire_scale*cap_scale}
Cw_cs cs vss {0.15f*wire_scale*cap_scale}
Cw_pp pp vss {0.15f*wire_scale*cap_scale}
Cw_pn pn vss {0.15f*wire_scale*cap_scale}
Cw_ck ck vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
Cw_x2 x2 vss {0.15f*wire_scale*cap_scale}
Cw_oa oa vss {0.15f*wire_scale*cap_scale}
Cw_ob ob vss {0.15f*wire_scale*cap_scale}
Cw_la la vss {0.15f*wire_scale*cap_scale}
Cw_lb lb vss {0.15f*wire_scale*cap_scale}
Cw_nq nq vss {0.15f*wire_scale*cap_scale}
Cw_nqb nqb vss {0.15f*wire_scale*cap_scale}
.ends duty_det
