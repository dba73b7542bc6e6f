* dcc_trim: switched-load edge trim of the duty-cycle corrector
*
* Ports: in out trim5 trim4 trim3 trim2 trim1 trim0 vdd vss  (T = 6, MSB first)
*   in         the d2s output (rail-to-rail 5 GHz clock, 20-33 ps edges); d2s also drives div16
*   out        clk_out, in phase with in; drives 1.0 fF of block-to-block wire, the link (5 fF of
*              wire and a kit INVx4_ASAP7_75t_R) and the duty detector's input
*   trim5..0   static 0/vdd levels from the logic through kit BUFx2 cells. Code 32 is the neutral
*              centre; a larger code lowers the duty of out; each code step moves both edges of out
*              by about half a step of high time, in opposite directions
*   vdd, vss   supply
*
* Topology (six inverting stages, 24 transistors; in phase from in to out):
*   in -A-> xf -S1-> xfb -E-> xfbb -B-> xr -S2-> xrb -D-> out
*   A and B are ramp stages of one kind: a PMOS switch and a resistor pull the node up (an RC
*     rise, the slow edge that the trim moves), a strong NMOS resets it (the fast edge).
*     xf rises when in falls: its RC rise times out's falling edge. xr rises when in rises
*     (through S1 and E): its RC rise times out's rising edge.
*   S1 and S2 are equal slicers (threshold near vdd/2) that turn each slow ramp into a fast
*     edge; E and D are equal buffers (D drives out).
*   Bank F on xf: capacitor Cf<k> from xf to pf<k>, PMOS switch from pf<k> to vdd, gate trim<k>:
*     connected while trim<k> = 0, it delays out's fall (raises the duty).
*   Bank R on xr: capacitor Cr<k> from xr to nr<k>, NMOS switch from nr<k> to vss, gate trim<k>:
*     connected while trim<k> = 1, it delays out's rise (lowers the duty).
*   The banks are complementary: at every code 63 units are connected, split between xf (the
*     zeros of the code) and xr (the ones); code 32 puts 31 on xf and 32 on xr, and each code
*     step moves one unit from xf to xr. The same units move both edges, and since the code
*     sets only how the fixed total is split, the step is monotonic by construction as long as
*     the units are binary: the delay depends on the connected capacitance, not on which bit
*     carries it. Each bit sits on one node of each path (never split by significance over
*     several nodes: a gain error between two nodes would then show as a step error at the
*     major carries).
*   Why this symmetry: each path from in to out has one RC ramp, one NMOS reset, one slicer
*     that slices a slow ramp with its NMOS (S2 in the rising path, S1 in the falling path), one
*     that answers a fast edge with its PMOS, and one each of the equal E and D edges. A first
*     cut with a PMOS-ramp stage for one edge and an NMOS-ramp stage for the other put the
*     centre 5.7% of duty apart between fast and slow; this one 0.8% (both nominal; the first
*     in the iteration deck that fed in from an ideal source through 300 ohm, this one in the
*     design deck below; in the iteration deck 0.8% too).
*   Why resistor ramps: the trim range is R*C in both paths, so it spreads over corners as
*     res_scale * cap_scale (1.44 at slow, 0.64 at fast) plus the transistors' share: here
*     slow/typical 1.7 and fast/typical 0.6. With PMOS current-source ramps (2-4 fins,
*     L = 40-60n, iteration deck) slow/typical was 2.6-3.4, and the ramp transistor's own
*     threshold offset moves its edge; the resistors carry no mismatch.
*   The slow nodes do not always finish their swing at the slow corner (the ramp is still
*     rising when the next reset comes at the largest loads: at slow 105 C xf peaks at 0.47 V at
*     code 0, S1's threshold being 0.345 V, and xr at 0.56 V at code 63); the trim then also
*     moves the reset edge, in the same sense, and stays monotonic (0 backward steps at every
*     corner).
*
* Sizes and why (all l = 20n, rvt):
*   Rf, Rr 12 kohm: 6 kohm gave the same spread of the range over corners with twice the
*     capacitance (more power); with 16 kohm the unit capacitors came close to the 0.15 fF wire
*     of their own bottom plates and the step at the major carry 31 -> 32 fell to 0.84 ps
*     against 2.0-2.2 ps at the ends, at slow (iteration deck: in from an ideal source through
*     300 ohm, codes 0 1 31 32 62 63).
*   Nmpa, Nmpb 12 fins: on-resistance 0.7 kohm at tt and 1.1 kohm at ss (one fin 8.4/13 kohm),
*     under 10% of the ramp's resistance, and far from saturation (the ramp draws
*     vdd / 12 kohm at most). Their gates are most of dcc_trim's load on in (24 fins with Nmna,
*     about 1.3 fF) and on xfbb.
*   Nmna, Nmnb 12 fins: the reset also sees the connected bank and moves against the trim;
*     with 6 fins it took about 40% of the ramp's delay change back, and 12 fins widened the
*     range by about 20% (iteration deck, slow and fast).
*   S1, S2 (Nmps1/Nmns1, Nmps2/Nmns2) p=10 n=8: threshold near vdd/2 (-2 to +12 mV from it at
*     the five corner points, DC sweep), a fan-out of about 1.6 into E and D so that their own
*     delay on a slow ramp stays small, and the two equal so that both slow edges are sliced
*     alike.
*     Their gates (about 1 fF) are part of the fixed load of xf and xr.
*   E, D (Nmpe/Nmne, Nmpd/Nmnd) p=16 n=13: D drives about 12.3 fF (1 fF wire, 5 fF link wire,
*     the kit INVx4 2.3 fF, the detector's 3 fF and 1 fF of wire); E is a copy of D so that S1
*     and S2 carry the same load (with E at 6/5 fins S1 carried less than S2 and the centre sat
*     0.7-0.9% lower at slow and fast, iteration deck). p/n about 1.25, as d2s's S3 (10/8).
*   Bank capacitors: one unit is about 0.031 fF of switched capacitance (the range below). The
*     connected/disconnected difference of bit k is C_k^2 / (C_k + C_p): disconnected, C_k hangs
*     in series with its bottom plate's own capacitance C_p (0.15 fF of wire plus the switch's
*     junction, about 0.035 fF a fin), so C_k is sized for that difference to be 2^k units:
*     0.093 0.142 0.226 0.388 0.682 1.273 fF; the same in both banks.
*   Switch fins: NMOS 1 1 1 2 3 6, PMOS 1 1 2 3 5 9 (bits 0..5): on-resistance times C_k stays
*     under about 2.5 ps at ss, a few % of the ramp, and the PMOS gets about 1.5 times the fins
*     of the NMOS for the same on-resistance, so that both banks act alike.
*   Cw_* 0.15 fF on every internal net: the stated local wire load.
*
* Measured with benches/dcc_trim_check.sp and benches/dcc_trim_sweep.py (d2s driven from ideal
*   ring-shaped sources as in benches/d2s_check.sp, the real loads on out; codes 0..63 stepped
*   in one run, 8 periods a code, the last 2 measured; 5.0 GHz; nominal devices):
*                 centre duty  range each side    step (ps)            power   delay in->out
*                 (code 32)    (high time, ps)    edge   high time     (uW)    (ps, code 32)
*   typical 25 C  50.30 %      +20.8 / -20.3      0.37   0.53-0.70     73.2    82
*   typical 0 C   50.35 %      +20.9 / -20.4      0.37   0.53-0.70     72.8    82
*   typical 105 C 50.19 %      +20.7 / -20.2      0.37   0.52-0.70     75.2    84
*   slow 105 C    50.64 %      +35.2 / -33.3      0.86   0.85-1.33     70.0    115
*   slow 0 C      50.92 %      +36.0 / -33.5      0.90   0.88-1.37     68.4    113
*   fast 0 C      50.15 %      +12.3 / -12.0      0.23   0.29-0.41     77.5    59
*   fast 105 C    50.13 %      +12.3 / -12.0      0.23   0.28-0.42     80.5    61
*   (d2s duty at in 50.14-50.60 %; "edge" is the largest shift of one edge of out over one code
*   step, "high time" the change of out's high time per step, smallest-largest, over 0..63;
*   no step goes backwards at any corner.) Power is dcc_trim's supply alone, about 30 uW of it
*   the CV^2f of the load on out.
* Mismatch (benches/dcc_trim_sweep.py --seeds 1-10: delvtrand on every transistor of d2s and
*   dcc_trim by the stated rule, numpy default_rng(seed), d2s's draws first; 5.0 GHz):
*                 d2s duty at in     out at code 32     trim's own        range each side
*                 (sigma, span)      (sigma, span)      (out - in, sigma) (nominal) / sigma
*   typical 25 C  1.06% (2.1 ps)     1.58% (3.2 ps)     1.35% (2.7 ps)    20.3 ps = 6.4 sigma
*                 49.1-52.2%         48.2-52.4%
*   slow 105 C    1.47% (2.9 ps)     2.31% (4.6 ps)     1.94% (3.9 ps)    33.3 ps = 7.2 sigma
*                 49.1-53.5%         47.9-53.7%
*   fast 0 C      0.88% (1.8 ps)     1.15% (2.3 ps)     0.89% (1.8 ps)    12.0 ps = 5.2 sigma
*                 49.0-51.7%         48.5-51.8%         (codes 31-33 only)
*   Every seed at typical and slow reaches 50% within 0.16% (the nearest code, read from the
*   waveform) with at least 15.4 ps (typical) and 25.5 ps (slow) of reach to spare beyond it;
*   no step goes backwards (0 of 630 steps at each corner); the edge step stays 0.36-0.41 ps
*   at typical and 0.71-1.21 ps at slow (largest at code 0 -> 1, where the duty is 65-72%;
*   0.63 ps at most within two codes of the 50% point), the high-time step 0.52-0.73 ps and
*   0.82-1.66 ps. The trim's own offset comes mostly from S1 and S2 (their thresholds on the
*   slow ramps): with mismatch on S1 and S2 alone its sigma is 1.24% at typical.
* Not met / open:
*   - the trim's own duty offset under mismatch (sigma 1.35% at typical, 1.94% at slow) is
*     larger than the d2s's; the range still covers both with 5.2-7.2 sigma, least at fast.
*     Larger slicers would cut it only in part: their gates load the ramps they slice.
*   - the range at typical is +-20 ps, not the +-25 ps aimed at: the range spreads over
*     corners as R*C does (slow/typical 1.7, fast/typical 0.6), and a +-25 ps range at typical
*     would make the slow corner's high-time step 1.6-1.8 ps (edge step about 1.1 ps); the
*     high-time step was kept under 1.5 ps at every corner, nominal (under mismatch it reaches
*     1.66 ps at slow, at code 0 -> 1; the edge step 1.21 ps).
*   - after a code change out settles to within 0.05% of duty in about 1.5 ns (8 periods) and
*     drifts a further 0.04% over the next 7 ns (slow 105 C, codes 31 -> 32 -> 31, 40 periods
*     each): the bottom plates of the switches just opened float and find their level. The
*     detector's average is far longer; the sweep's 8 periods a code leave about 0.1 ps of a
*     step unsettled at the major carries.
*   - the delay from in to out (59-115 ps) is all ramp and buffer: the link does not need it,
*     and supply noise on it turns into jitter (not estimated here).
*   - a DC operating point of d2s with dcc_trim did not converge for 2 of 10 mismatch seeds at
*     typical (in rests near 0.54 V with d2s at rest and the six stages sit near their
*     thresholds); benches/dcc_trim_check.sp starts with uic and d2s's gate nodes set.
*   - the sign-off corrector bench (trim search through duty_det and the logic) is not run here;
*     nor is the closed loop with dcc_trim in it.
*
.subckt dcc_trim in out trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
* stage A: RC rise of xf (ramp switch, resistor), strong reset
Nmpa rf in vdd vdd pmos_rvt l=20n nfin=12 asej={12*0.73e-15} adej={12*0.73e-15} psej={12*54e-9} pdej={12*54e-9}
Rf rf xf {12k*res_scale}
Nmna xf in vss vss nmos_rvt l=20n nfin=12 asej={12*0.73e-15} adej={12*0.73e-15} psej={12*54e-9} pdej={12*54e-9}
* slicer S1 (xf -> xfb) and buffer E (xfb -> xfbb)
Nmps1 xfb xf vdd vdd pmos_rvt l=20n nfin=10 asej={10*0.73e-15} adej={10*0.73e-15} psej={10*54e-9} pdej={10*54e-9}
Nmns1 xfb xf vss vss nmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
Nmpe xfbb xfb vdd vdd pmos_rvt l=20n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
Nmne xfbb xfb vss vss nmos_rvt l=20n nfin=13 asej={13*0.73e-15} adej={13*0.73e-15} psej={13*54e-9} pdej={13*54e-9}
* stage B: RC rise of xr, strong reset
Nmpb rr xfbb vdd vdd pmos_rvt l=20n nfin=12 asej={12*0.73e-15} adej={12*0.73e-15} psej={12*54e-9} pdej={12*54e-9}
Rr rr xr {12k*res_scale}
Nmnb xr xfbb vss vss nmos_rvt l=20n nfin=12 asej={12*0.73e-15} adej={12*0.73e-15} psej={12*54e-9} pdej={12*54e-9}
* slicer S2 (xr -> xrb) and driver D (xrb -> out)
Nmps2 xrb xr vdd vdd pmos_rvt l=20n nfin=10 asej={10*0.73e-15} adej={10*0.73e-15} psej={10*54e-9} pdej={10*54e-9}
Nmns2 xrb xr vss vss nmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
Nmpd out xrb vdd vdd pmos_rvt l=20n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
Nmnd out xrb vss vss nmos_rvt l=20n nfin=13 asej={13*0.73e-15} adej={13*0.73e-15} psej={13*54e-9} pdej={13*54e-9}
* bank F on xf: capacitor to pf<k>, PMOS switch to vdd, on while trim<k> = 0
Cf0 xf pf0 {0.093f*cap_scale}
Nmpf0 pf0 trim0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Cf1 xf pf1 {0.142f*cap_scale}
Nmpf1 pf1 trim1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Cf2 xf pf2 {0.226f*cap_scale}
Nmpf2 pf2 trim2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Cf3 xf pf3 {0.388f*cap_scale}
Nmpf3 pf3 trim3 vdd vdd pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Cf4 xf pf4 {0.682f*cap_scale}
Nmpf4 pf4 trim4 vdd vdd pmos_rvt l=20n nfin=5 asej={5*0.73e-15} adej={5*0.73e-15} psej={5*54e-9} pdej={5*54e-9}
Cf5 xf pf5 {1.273f*cap_scale}
Nmpf5 pf5 trim5 vdd vdd pmos_rvt l=20n nfin=9 asej={9*0.73e-15} adej={9*0.73e-15} psej={9*54e-9} pdej={9*54e-9}
* bank R on xr: capacitor to nr<k>, NMOS switch to vss, on while trim<k> = 1
Cr0 xr nr0 {0.093f*cap_scale}
Nmnr0 nr0 trim0 vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Cr1 xr nr1 {0.142f*cap_scale}
Nmnr1 nr1 trim1 vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Cr2 xr nr2 {0.226f*cap_scale}
Nmnr2 nr2 trim2 vss vss nmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Cr3 xr nr3 {0.388f*cap_scale}
Nmnr3 nr3 trim3 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Cr4 xr nr4 {0.682f*cap_scale}
Nmnr4 nr4 trim4 vss vss nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Cr5 xr nr5 {1.273f*cap_scale}
Nmnr5 nr5 trim5 vss vss nmos_rvt l=20n nfin=6 asej={6*0.73e-15} adej={6*0.73e-15} psej={6*54e-9} pdej={6*54e-9}
* stated local wire loads
Cw_rf rf vss {0.15f*wire_scale*cap_scale}
Cw_xf xf vss {0.15f*wire_scale*cap_scale}
Cw_xfb xfb vss {0.15f*wire_scale*cap_scale}
Cw_xfbb xfbb vss {0.15f*wire_scale*cap_scale}
Cw_rr rr vss {0.15f*wire_scale*cap_scale}
Cw_xr xr vss {0.15f*wire_scale*cap_scale}
Cw_xrb xrb vss {0.15f*wire_scale*cap_scale}
Cw_pf0 pf0 vss {0.15f*wire_scale*cap_scale}
Cw_pf1 pf1 vss {0.15f*wire_scale*cap_scale}
Cw_pf2 pf2 vss {0.15f*wire_scale*cap_scale}
Cw_pf3 pf3 vss {0.15f*wire_scale*cap_scale}
Cw_pf4 pf4 vss {0.15f*wire_scale*cap_scale}
Cw_pf5 pf5 vss {0.15f*wire_scale*cap_scale}
Cw_nr0 nr0 vss {0.15f*wire_scale*cap_scale}
Cw_nr1 nr1 vss {0.15f*wire_scale*cap_scale}
Cw_nr2 nr2 vss {0.15f*wire_scale*cap_scale}
Cw_nr3 nr3 vss {0.15f*wire_scale*cap_scale}
Cw_nr4 nr4 vss {0.15f*wire_scale*cap_scale}
Cw_nr5 nr5 vss {0.15f*wire_scale*cap_scale}
.ends dcc_trim
