* duty_det: averaging duty detector of the duty-cycle corrector, auto-zeroed: an RC average of the clock
* against vdd/2, a preamplifier whose offset is stored on series capacitors after every decision, a
* StrongARM on clk's falling edge and a NAND SR latch. Every gate is 20 nm; one decision every reference
* period (3.2 ns).
*
* Ports: in clk hi vdd vss
*   in    clk_out: the corrected 5.0 GHz rail-to-rail clock (20-35 ps edges) that also drives the
*         link. Its only load is R1, 20 kohm to a1 (no gate, no diffusion): 1.52-2.31 fF of charge
*         per period over vdd (cin_ff, the seven points below), some 6 uW of (vdd/2)^2 / R1 from the
*         clock's driver.
*   clk   clk_ref: the buffered 312.5 MHz reference (refbuf's out). Its load: the clock inverter
*         (Nmcn 1 fin, Nmcp 2 fins) and the phase gate's clk inputs (Nzn0, Nzp0, 1 fin each):
*         0.23-0.32 fF of charge per reference period over vdd (cclk_ff, the seven points below;
*         0.27 fF at typical), against 0.19-0.26 fF of the first design and the 0.3 fF that the decks
*         of the loop's offset and DAC-step models take for it: 0.31-0.32 fF at fast is above that.
*   hi    1 when the mean of in is above vdd/2 (duty above 50 %). The FALLING edge of clk decides:
*         hi crosses vdd/2 117-248 ps after clk's falling 50 % crossing (hi_delay_ps, largest over the
*         bisection points, which include inputs within 0.01 % of duty of the threshold) and holds,
*         through an SR latch, until the next falling edge; it is steady for at least 1.35 ns before
*         each rising clk edge, where the logic's first synchroniser flop samples it. Full swing; it
*         drives a kit BUFx2 input and 2 fF of wire (a 2 + 2 fin output inverter).
*   vdd, vss  the one supply.
*
* Topology (numbers as in the netlist below):
*   1. Averager, continuous: in -R1- a1 -R2- a2 with C1 on a1 and C2 on a2; a2 also feeds the gate
*      filter (3). v(a2) is the mean of in, vdd times its duty as area (see "Not met"), with a
*      5 GHz ripple of 21-75 mV (amplitude, slow to fast, scratch AC analysis below).
*   2. Reference: vdd/2 from Rrt/Rrb (40 kohm each: a Thevenin resistance of 20 kohm, equal to R1)
*      into a copy of the ladder (C1r, R2r, C2r) and of the gate filter, so that r2 and a2 see the
*      same network and every load and kick the detector puts on one it puts on the other: the
*      kick-back, common to both, cancels. The resistors are ideal and equal: vdd/2 is exact. (Why
*      vdd/2 and not an average of the complement: section 1 of the design note of duty_det.)
*   3. Gate filter: Rga (a2 -> ga), Rgr (r2 -> gr), 80 kohm each, into the stage-1 gates; Nsz shorts
*      ga to gr while az is high (auto-zero). The gates stay fed from a2 and r2, so that they sit at
*      the averages' common mode in both phases and their difference is reset to some 3 % of
*      v(a2) - v(r2) (Nsz's resistance against the two 80 kohm): no state of the gates outlives a
*      period (it is reset each period), and a2 and r2 are never switched.
*   4. Stage 1, the preamplifier: lvt pair Nqa (gate ga -> pn) and Nqr (gate gr -> pp), each a
*      series stack of two 75-fin devices, tail resistor Rtl; pMOS loads Nla/Nlr whose gates (cm)
*      sit at the outputs' common mode through Rca/Rcr (a resistive common-mode feedback: for the
*      difference the load is Rca/Rcr in parallel with the devices). Cna/Cnr (each output to the
*      other side's gate) neutralise the top devices' gate-drain capacitance; Cd between the
*      outputs. Its offset, its loads' mismatch and its gain's spread do not reach the threshold:
*      they are stored in (5) and cancel.
*   5. Offset storage: Caza (pn -> tn) and Cazr (pp -> tp) in series with the StrongARM; while az is
*      high Nztn/Nztp hold tn, tp and Nzn/Nzp hold sn, sp at vb (Rb1/Rb2, Cvb), so that the
*      capacitors take stage 1's output as it is with its gates shorted (its offset). Between them
*      a memoryless filter: Rsn/Rsp (tn -> sn, tp -> sp) with Cs between sn and sp, reset with them.
*      The 10 Mohm bleeds give the floating nodes a DC level (an operating point) and move them by
*      some 0.1 % of their charge over a 1.6 ns phase.
*   6. StrongARM, clocked by ck = not(clk) (Nmcn/Nmcp): evaluates while clk is low, precharges while
*      clk is high. Nmt tail (gate ck); Nmi1 (gate sp) -> x1, Nmi2 (gate sn) -> x2; regenerative
*      pair Nmn1/Nmn2 (oa -> x1, ob -> x2) and Nmp1/Nmp2; precharge Nmra/Nmrb (oa, ob) and
*      Nmrx1/Nmrx2 (x1, x2). a2 > r2: pn below pp, sp above sn, x1 and oa fall first: oa = 0, ob = 1.
*   7. Phase gate: az = not(clk or (oa and ob)), an AOI21 (Nzn0-2, Nzp0-2): high from the decision
*      (one of oa, ob low while clk is low) until clk rises.
*   8. NAND SR latch, la = nand(ob, lb), lb = nand(oa, la): holds the decision while oa = ob = 1
*      (precharge). oa = 0 gives lb = 1, la = 0, hi = not(la) = 1 (Nmon/Nmop).
*   One reference period: clk falls; the StrongARM decides on sp - sn, some 100 ps; oa or ob falls
*   and az rises: auto-zero for the rest of clk's low phase (some 1.4 ns). Nsz shorts the gates,
*   stage 1's output settles to its offset times its gain, Caza/Cazr take it with tn, tp, sn, sp at
*   vb; the StrongARM stays latched, the SR latch holds hi. clk rises: az falls at once through the
*   phase gate's clk input, ahead of ck, so the four vb switches and Nsz open while the StrongARM is
*   still latched and its nodes quiet; its precharge (x1, x2, oa, ob to vdd) then couples into sn,
*   sp as they float and leaves them where they were once it is done, because those nodes end the
*   precharge as they began it on both sides. During clk's high phase (1.6 ns, compare) the gates
*   follow a2, r2 through the gate filter, stage 1's output moves from its stored offset by its gain
*   times (v(a2) - v(r2)) and only that move reaches sn, sp. clk falls: the next decision. With az
*   ending on the StrongARM's precharge instead (az = nand(oa, ob), a first cut), the switches
*   opened in the middle of the precharge's kick, and their threshold set how much of it stayed
*   stored (0.02-0.04 mV of threshold per mV of theirs, the largest term of the mismatch after the
*   StrongARM's: scratch DC-input runs; the design note, section 7).
*   Why auto-zero: at 20 nm the matching area costs gate capacitance (some 22.6 aF a fin a device,
*   fringe-dominated, at the operating point; scratch AC runs at typical): a pair with a 1.2 mV
*   sigma, 1400 fins a side, carries some 32 fF of gate a side (43 fF with its Miller part), which
*   with R1 at 20 kohm is 0.6-0.9 ns of time constant: no settling within 2.5 ns, and neutralising
*   that much rang (the design note, section 7). With the offset stored, the input pair is sized for
*   gain and range, not matching (150 fins a side), and the ladder is light.
*
* Sizes and why (mismatch rule of the specification: sigma = 1.2 mV um / sqrt(nfin * 0.0705 um * L);
*   every device is l = 20 nm):
*   R1 20 kohm: the load on clk_out against speed. R1 draws (vdd/2)/R1 from the clock's driver each
*     half period and shifts the clock's high and low levels by that times the driver's p and n
*     resistances: with the design deck's driver that moved the clock's mean against its crossing
*     duty by 0.06 % at 40 kohm, 0.12 % at 20 kohm, 0.24 % at 10 kohm (scratch run of the first
*     design, typical). 20 kohm with C1 5 fF is a 0.1 ns pole.
*   C1 5 fF, R2 28 kohm, C2 3 fF (and the gate branch behind Rga): the averages settle within 0.1 %
*     of duty 0.60-1.24 ns after a 12 % step (below). C2 4 fF settled in 2.21 / 2.40 ns (up / down)
*     at slow, 105 C, with a tail from the gate branch (design-deck runs of an earlier cut that still
*     had switches between a2 and the gate filter, 2026-12-22 00:35 UTC); C1 4 fF and C2 3 fF gave
*     1.50 / 1.55 ns there but 75 mV of 5 GHz ripple at a2 at fast (scratch).
*   Rrt = Rrb 40 kohm: Thevenin 20 kohm = R1 (above); 8.75 uA from vdd at typical.
*   Rga = Rgr 80 kohm: with the gates' some 6 fF, a 0.3-0.5 ns filter that takes the ripple at the
*     gate to 0.7-5.1 mV (slow to fast), so that stage 1 stays linear; it is reset with the gates (3)
*     and passes 90 % or more of v(a2) - v(r2) within the 1.6 ns compare phase. 160 kohm lowered the
*     ripple at stage 1's output by 0.6 times and did not move the threshold's phase dependence at
*     fast (scratch design-deck runs, 2026-12-22 01:10 UTC).
*   Nsz 2 fins slvt: the gates' short; some 5 kohm against the two 80 kohm (the 3 % in 3). A single
*     device between ga and gr injects the same charge into both.
*   Nqa1/Nqa2, Nqr1/Nqr2: lvt, series stacks of two 75-fin devices a side. Not sized for matching
*     (their offset is stored): 150 fins a side keep the pair's sigma (3.7 mV, 41 mV at the output
*     at a gain of 11) inside stage 1's linear range with margin, the gate at some 6 fF with Cna/Cnr.
*     Stacked for output resistance (gain 9.4-11.8 with the pMOS loads, scratch AC analysis) and
*     because only the top device's gate-drain capacitance (half the single device's) is multiplied
*     by the gain; lvt so that cs (0.14 V at typical) leaves the outputs' common mode (0.45 V)
*     headroom at slow. A single 150-fin device drew more current at the same Rtl and settled slower
*     at fast (scratch AC analysis).
*   Rtl 3.3 kohm: some 42 uA for the pair at typical (34-65 uA over the corners and temperatures,
*     the bulk of the supply current): the gm for a stage-1 pole of 0.48-0.96 GHz (scratch AC,
*     slow to fast), fast enough that its output settles to the stored offset within the auto-zero
*     phase (a residue would be a memory of the last decision).
*   Nla/Nlr 24 fins lvt, Rca = Rcr 33 kohm: the output common mode at vdd - |Vgs| (0.45 V at
*     typical); the difference sees Rca/Rcr in parallel with the devices: gain 11.1 at typical.
*   Cna = Cnr 1 fF: about the top devices' gate-drain capacitance (75 fins), the gain-independent
*     neutralisation (the gate sees Cgs + 2 Cgd instead of Cgs + (1 + A) Cgd). Cd 1 fF: part of the
*     output pole.
*   Caza = Cazr 16 fF: against the StrongARM's input and Cs, so that 0.8-0.9 of stage 1's move
*     reaches its gates (gain from a2 - r2 to sp - sn 6.6-7.2, scratch AC analysis).
*   Nztn/Nztp, Nzn/Nzp 4 fins slvt: hold tn, tp, sn, sp at vb within the auto-zero phase against the
*     StrongARM's kick-back. With the phase gate (7) their threshold moves the trip point by less
*     than 0.002 mV per mV (scratch DC-input runs).
*   Rsn = Rsp 40 kohm, Cs 2 fF: a memoryless pole (reset with sn, sp) that takes the 5 GHz ripple at
*     the StrongARM's input to 0.015-0.44 mV referred to a2 - r2 (slow to fast, amplitude; 1.1 mV at
*     fast without it; scratch AC analysis).
*   Rb1 120 kohm, Rb2 160 kohm, Cvb 5 fF: vb = 0.4 V at typical for the StrongARM's slvt inputs;
*     2.5 uA; a 0.3 ns start from an all-zero state (bench dcc's start).
*   Nmi1/Nmi2 96 fins slvt: 3.26 mV a device; the trip point moves 0.18 mV per mV of either (the
*     gain before it divides it): the largest term of the detector's mismatch. Nmn1/Nmn2 16 fins rvt
*     (8.0 mV a device, 0.037 mV per mV), Nmp1/Nmp2 2 fins; every other device below 0.005 mV per mV
*     (scratch DC-input runs at typical).
*   Nmt 8 fins rvt: the tail for the 96-fin pair. Nmrx1/Nmrx2 8 fins: x1, x2 carry the input pair's
*     drains and must precharge before the compare phase gets going; Nmra/Nmrb 2 fins.
*   Nmcn 1 fin, Nmcp 2 fins: ck for the tail and the precharge devices with the load on clk_ref kept
*     small (2 fins for Nmcn gave 0.32 fF at typical); the phase gate 1 fin a device: az needs no
*     more than the switches' gates.
*   NAND latch 1 fin a device (small, state-dependent loads on oa/ob); output inverter 2 fins into
*     the BUFx2 and 2 fF.
* Stacks: only the stage-1 pair (two 75-fin devices a side, each its own device and its own mismatch
*   draw); every other device is one 20 nm device.
* Wire load: 0.15 fF on every net inside the block (a1 a2 r1 r2 ga gr qa1 qr1 cs pn pp cm tn tp sn sp
*   vb ck tail x1 x2 oa ob az zm zp la lb nq nqb). Junction areas on every device. 40 transistors.
*
* Measured with benches/duty_det_check.sp and benches/duty_det_sweep.py (schematic, 1 ps largest
*   step; at typical 0.5 ps moved the threshold by 0.001 % of duty), 2026-12-22 01:18-01:55 UTC. in
*   from the kit INVx4's devices through the link load; "threshold" is the duty of in at which hi
*   flips (bisection to 0.016 %); "mean" is the mean of in over vdd at that point (what the detector
*   holds at 50 %):
*     corner, temperature   threshold %  mean %   in rise/fall ps   supply uA  cin fF  cclk fF  hi delay ps
*     typical 25 C          50.530       50.049   16.7 / 13.7       50.2       1.92    0.27     167
*     typical 0 C           50.501       50.048   16.0 / 13.4       47.7       1.93    0.27     169
*     typical 105 C         50.609       50.050   18.6 / 14.8       58.5       1.88    0.27     160
*     slow 105 C            50.940       50.045   26.3 / 19.5       42.9       1.52    0.24     216
*     slow 0 C              50.758       50.058   22.7 / 17.7       34.2       1.58    0.23     248
*     fast 0 C              50.268       50.032   12.4 / 11.0       66.9       2.31    0.31     128
*     fast 105 C            50.322       50.031   14.1 / 12.1       80.3       2.27    0.32     124
*   The detector's own systematic offset (the mean at the threshold, less 50 %) is +0.03 to +0.06 %
*   of duty with the 5 GHz clock at the deck's phase. The ripple's phase at the compare instant moves
*   it: with the 5 GHz clock delayed by 0, 50, 100, 150 ps against clk the mean at the threshold was
*   50.049, 50.017, 49.953, 49.953 % at typical and 50.032, 50.096, 49.969, 49.873 % at fast, 0 C
*   (0.10 and 0.22 % peak to peak).
*   Settling within 0.1 % of duty after a 12 % step of duty (up / down), the averages' difference
*   v(a2) - v(r2) (its mean over each period of in) against a run held at the final duty, from the
*   step, which comes 0.57 ns after a falling edge of clk as the search's trim change does:
*     typical 25 C 0.87 / 0.90 ns, 0 C 0.87 / 0.89, 105 C 0.87 / 0.90; slow 105 C 1.21 / 1.24,
*     0 C 1.20 / 1.22; fast 0 C 0.60 / 0.62, 105 C 0.60 / 0.63.
*   With the final duty 0.1 % from the threshold the first decision after the step (the next falling
*   edge, 2.63 ns after it) and every one after it were right at all seven points, and at 0.05 %
*   (typical and slow, 105 C; the settling times the same).
*   Mismatch (delvtrand on every device by the rule, numpy default_rng seeds 1-12):
*     typical 25 C (12 seeds): threshold mean 50.600 %, sigma 0.175 %, worst 50.978 % (the mean of in
*       at the threshold: 50.124 %, sigma 0.173 %); ngspice 1,592 CPU-s, 2026-12-22 01:57-02:09 UTC
*     slow 105 C (12 seeds): threshold mean 51.021 %, sigma 0.206 %, worst 51.461 % (the mean of in at
*       the threshold: 50.120 %, sigma 0.206 %); in 2 of its bisection runs the decision before the
*       last differed from the last (unsettled_runs; which seeds was not printed); ngspice 1,793 CPU-s,
*       2026-12-22 03:24-03:37 UTC
*     fast 0 C (12 seeds, each run from the presets alone, uic: the operating point of seed 5 failed):
*       threshold mean 50.331 %, sigma 0.179 %, worst 50.729 % (the mean of in at the threshold:
*       50.085 %, sigma 0.178 %); 3 runs with the decision before the last differing from the last;
*       ngspice 1,441 CPU-s, 2026-12-22 04:02-04:17 UTC. Seeds 1-4, 6 and 7 run from the operating
*       point as well gave the same thresholds within one bisection step (0.016 %)
*   The seeds' mean sits 0.07 / 0.08 / 0.06 % above the nominal threshold (typical 25 C / slow 105 C /
*   fast 0 C); every sigma is within 0.21 % of duty (0.42 ps of high time at 5 GHz).
*   Supply current 34-80 uA (24 to 59 uW): stage 1 most of it, the reference divider 8-10 uA, vb's
*   divider 2.5 uA, the StrongARM and latches the rest; R1's current is drawn from in's driver.
* Not met / open:
*   - The detector holds the clock's MEAN at 50 %. With unequal edges the mean is not the duty at the
*     vdd/2 crossing: with the design deck's driver (the kit INVx4's equal p and n fins, rise slower
*     than fall) the crossing duty at the threshold is 50.27-50.94 %, about (rise - fall) / (4 T) above
*     the mean (rise and fall 20-80 %, T the period). With 4 p fins a finger in the driver (equal
*     edges) it is 50.107 % at typical and 50.238 % at slow. This comes from clk_out's driver, not from
*     the detector: the corrector's output stage should have equal edges, or its bench should state
*     which duty it holds.
*   - The threshold moves with the phase of the 5 GHz clock against clk's falling edge by up to
*     0.22 % of duty peak to peak (fast, 0 C; 0.10 % at typical), more than the 0.06 % that the
*     ripple at the StrongARM's input explains (AC analysis): a part of it is not linear.
*   - 40 transistors against the first design's 25: every bench that holds egal_analog (loop, dcc)
*     evaluates 15 more devices a time point. Bench loop at typical with the block in (signoff sim
*     signoff/egal.toml loop --corner typical, 2026-12-22 03:19-03:52 UTC): every row met, lock 15.06 ps
*     peak to peak, the block 36.0 uW, 22.93 reference CPU-minutes counted against 22.01 with the first
*     design (+4 %).
*   - The operating point of a deck that holds the block may fail where the StrongARM's balanced
*     latch or the SR latch sits between its states: the design deck presets la = 0, lb = vdd,
*     oa = 0, ob = vdd (.ic); from an all-zero start (uic) with a1, a2, r1, r2 at vdd/2, as bench dcc
*     starts, the first decision was right (scratch run, typical, 0.25 % of duty each side).
*   - Thermal noise is not simulated (transient runs are noiseless): kT/C of the ladder's and the
*     gates' few fF is some 0.5-0.9 mV a node, referred to a2 - r2 0.1-0.2 % of duty rms a decision.
*   - Not run in the design deck: wire_scale 2, supply noise. The real corrector driving in, under
*     mismatch, is bench dcc's (signoff/egal.toml); the closed loop with the block in, bench loop's.
*
.subckt duty_det in clk hi vdd vss
* 1. averager: in -R1- a1 -R2- a2, C1 on a1, C2 on a2 (a2 also feeds the gate filter, 3.)
R1 in a1 {20k*res_scale}
C1 a1 vss {5f*cap_scale}
R2 a1 a2 {28k*res_scale}
C2 a2 vss {3f*cap_scale}
* 2. reference: vdd/2 at a Thevenin resistance of 40k || 40k = R1, then the same ladder (r1, r2)
Rrt vdd r1 {40k*res_scale}
Rrb r1 vss {40k*res_scale}
C1r r1 vss {5f*cap_scale}
R2r r1 r2 {28k*res_scale}
C2r r2 vss {3f*cap_scale}
* 3. gate filter into the stage-1 gates (Rga, Rgr), and the gate short (Nsz, on while az is high)
Rga a2 ga {80k*res_scale}
Rgr r2 gr {80k*res_scale}
Nsz ga az gr vss nmos_slvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* 4. stage 1: lvt pair, each side a series stack of two 75-fin devices (gate ga -> pn, gate gr -> pp),
* tail resistor; pMOS loads with the resistive common-mode feedback (Rca, Rcr to cm, the loads' gate);
* neutralisation (Cna, Cnr: each output to the other side's gate); differential output capacitor Cd
Nqa1 pn ga qa1 vss nmos_lvt l=20n nfin=75 asej={75*0.73e-15} adej={75*0.73e-15} psej={75*54e-9} pdej={75*54e-9}
Nqa2 qa1 ga cs vss nmos_lvt l=20n nfin=75 asej={75*0.73e-15} adej={75*0.73e-15} psej={75*54e-9} pdej={75*54e-9}
Nqr1 pp gr qr1 vss nmos_lvt l=20n nfin=75 asej={75*0.73e-15} adej={75*0.73e-15} psej={75*54e-9} pdej={75*54e-9}
Nqr2 qr1 gr cs vss nmos_lvt l=20n nfin=75 asej={75*0.73e-15} adej={75*0.73e-15} psej={75*54e-9} pdej={75*54e-9}
Rtl cs vss {3.3k*res_scale}
Nla pn cm vdd vdd pmos_lvt l=20n nfin=24 asej={24*0.73e-15} adej={24*0.73e-15} psej={24*54e-9} pdej={24*54e-9}
Nlr pp cm vdd vdd pmos_lvt l=20n nfin=24 asej={24*0.73e-15} adej={24*0.73e-15} psej={24*54e-9} pdej={24*54e-9}
Rca pn cm {33k*res_scale}
Rcr pp cm {33k*res_scale}
Cna pn gr {1f*cap_scale}
Cnr pp ga {1f*cap_scale}
Cd pn pp {1f*cap_scale}
* 5. offset storage: series capacitors pn -> tn, pp -> tp, held at vb while az is high; the memoryless
* filter Rsn, Rsp into the StrongARM's gates (sn, sp) with Cs between them, also held at vb; DC bleeds
Caza pn tn {16f*cap_scale}
Cazr pp tp {16f*cap_scale}
Nztn tn az vb vss nmos_slvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nztp tp az vb vss nmos_slvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Rsn tn sn {40k*res_scale}
Rsp tp sp {40k*res_scale}
Cs sn sp {2f*cap_scale}
Nzn sn az vb vss nmos_slvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nzp sp az vb vss nmos_slvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Rbtn tn vb {10meg*res_scale}
Rbtp tp vb {10meg*res_scale}
Rbn sn vb {10meg*res_scale}
Rbp sp vb {10meg*res_scale}
Rb1 vdd vb {120k*res_scale}
Rb2 vb vss {160k*res_scale}
Cvb vb vss {5f*cap_scale}
* clock inverter: ck = not(clk); the StrongARM evaluates while clk is low
Nmcn ck clk vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmcp ck clk vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* 6. StrongARM: tail, input pair (gate sp -> x1/oa, gate sn -> x2/ob), regenerative pairs, precharge
Nmt tail ck vss vss nmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
Nmi1 x1 sp tail vss nmos_slvt l=20n nfin=96 asej={96*0.73e-15} adej={96*0.73e-15} psej={96*54e-9} pdej={96*54e-9}
Nmi2 x2 sn tail vss nmos_slvt l=20n nfin=96 asej={96*0.73e-15} adej={96*0.73e-15} psej={96*54e-9} pdej={96*54e-9}
Nmn1 oa ob x1 vss nmos_rvt l=20n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
Nmn2 ob oa x2 vss nmos_rvt l=20n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
Nmp1 oa ob vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmp2 ob oa vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmra oa ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmrb ob ck vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmrx1 x1 ck vdd vdd pmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
Nmrx2 x2 ck vdd vdd pmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
* 7. phase: az = not(clk or (oa and ob)), an AOI21: high from the decision to clk's rising edge
Nzn0 az clk vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nzn1 az oa zm vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nzn2 zm ob vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nzp0 zp clk vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nzp1 az oa zp vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nzp2 az ob zp vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
* 8. NAND SR latch: la = nand(ob, lb), lb = nand(oa, la)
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
Cw_ga ga vss {0.15f*wire_scale*cap_scale}
Cw_gr gr vss {0.15f*wire_scale*cap_scale}
Cw_qa1 qa1 vss {0.15f*wire_scale*cap_scale}
Cw_qr1 qr1 vss {0.15f*wire_scale*cap_scale}
Cw_cs cs vss {0.15f*wire_scale*cap_scale}
Cw_pn pn vss {0.15f*wire_scale*cap_scale}
Cw_pp pp vss {0.15f*wire_scale*cap_scale}
Cw_cm cm vss {0.15f*wire_scale*cap_scale}
Cw_tn tn vss {0.15f*wire_scale*cap_scale}
Cw_tp tp vss {0.15f*wire_scale*cap_scale}
Cw_sn sn vss {0.15f*wire_scale*cap_scale}
Cw_sp sp vss {0.15f*wire_scale*cap_scale}
Cw_vb vb vss {0.15f*wire_scale*cap_scale}
Cw_ck ck vss {0.15f*wire_scale*cap_scale}
Cw_tail tail vss {0.15f*wire_scale*cap_scale}
Cw_x1 x1 vss {0.15f*wire_scale*cap_scale}
Cw_x2 x2 vss {0.15f*wire_scale*cap_scale}
Cw_oa oa vss {0.15f*wire_scale*cap_scale}
Cw_ob ob vss {0.15f*wire_scale*cap_scale}
Cw_az az vss {0.15f*wire_scale*cap_scale}
Cw_zm zm vss {0.15f*wire_scale*cap_scale}
Cw_zp zp vss {0.15f*wire_scale*cap_scale}
Cw_la la vss {0.15f*wire_scale*cap_scale}
Cw_lb lb vss {0.15f*wire_scale*cap_scale}
Cw_nq nq vss {0.15f*wire_scale*cap_scale}
Cw_nqb nqb vss {0.15f*wire_scale*cap_scale}
.ends duty_det
