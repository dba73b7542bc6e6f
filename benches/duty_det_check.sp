* duty_det_check: design deck for blocks/duty_det.sp (a scratch design aid, not a sign-off bench)
*
* What it does: drives the block's in with a 5.0 GHz rail-to-rail clock as clk_out would have it:
*   a trapezoid (40 ps 0-100% edges) through 200 ohm into a copy of the kit INVx4_ASAP7_75t_R's
*   devices (the driver; it inverts, so the source's low time thi sets in's high time), loaded with
*   1 fF of block-to-block wire, the link (5 fF of wire and a kit INVx4 input, as a stand-in) and an
*   optional extra load cxl. clk is a 312.5 MHz trapezoid (25 ps 20-80% edges) through 100 ohm and
*   1 fF of wire; it falls (the compare instant) at 2.02 ns + k * 3.2 ns. hi drives 2 fF of wire
*   and a BUFx2-like input (a stand-in with the kit BUFx2's fins, 2 + 2 in and 6 + 6 out, plus 0.2 fF
*   for its wiring; blocks/refbuf.sp measured the kit cell's input at 0.53 fF).
*   From tsw on, the source's low time is thi2 (a duty step; the switch is made while both pulse
*   sources are high). .ic presets the RC nodes of in's path to v0 (the sweep script sets it to the
*   mean of in it expects, so that a run starts near its settled state), the SR latch to hi = 1 and
*   the StrongARM's outputs to the decision that goes with it (oa = 0, ob = vdd). Without the latch's
*   preset the operating point of the first design failed at fast, 0 C (the latch is bistable there);
*   with the auto-zeroed detector the StrongARM's inputs are equal at DC (both held at vb), its
*   evaluating latch balanced, and the operating point failed at slow, 0 C until oa and ob were preset.
*   hi is preset with them (vdd, the output inverter's level for la = 0): under mismatch the operating
*   point of two seeds (slow 105 C seed 1, fast 0 C seed 5) failed with hi run away to -3e15 V in the
*   Newton iterates; with hi preset both solved (2026-12-22 03:40 UTC).
*   These sources are ideal and stand in for the corrector's output and the reference buffer.
*
* Kit cells: ngspice refuses the kit's own netlists as they stand (M instances, W=), so the loads
*   are copies of the kit cells' devices with the house junction areas plus an input capacitor for
*   the cell's wiring, as in benches/d2s_check.sp (INVx4: 2.3 fF against 1.3 fF of devices alone).
*   INVx4_pbal_standin is the same driver with 4 p fins a finger (equal edges), for comparison only.
*
* Figures (standard output): for each compare instant k, a line
*   cmp_k tfall_ps = T hi_v = V d_mv = D
*   (T: clk's falling 50% crossing; V: hi 1.55 ns later, 50 ps before the next rising clk edge, where
*   the logic's first synchroniser flop samples it; D: v(a2) - v(r2), the detector's input, averaged
*   over the 200 ps (one period of in) before T); hi_delay_ps = X where hi changed (falling clk 50%
*   to hi 50%); and, over the 19 periods of in before the last compare instant: duty_pct (crossing
*   duty at vdd/2), area_pct (mean of v(in) over vdd: what an RC average sees), rise_ps / fall_ps
*   (20-80% of in), idd_ua (the block's own supply, whole reference periods from the first to the
*   last compare instant), cin_ff (positive charge into the block per period of in over vdd) and
*   cclk_ff (the same into clk per reference period). When the sweep sets tser0 (the time of a duty
*   step) within the run, also a line every 50 ps from tser0 on:
*   dser tk_ps = T d_mv = D   (D: v(a2) - v(r2) averaged over the 200 ps before T)
*
* Corner: this file is set for typical (tt, 0.70 V, 25 C, res_scale = cap_scale = 1). For another
*   corner change the model file, .temp and the .param vdd line; benches/duty_det_sweep.py does that,
*   and sets the input line, the block's path and the .tran line, in copies under build/duty_det/.
*   Run alone: ngspice -b benches/duty_det_check.sp from a folder holding a .spiceinit with
*   set num_threads=1, set ng_nomodcheck and the bsimcmg osdi line (the block's .include is relative
*   to the deck's folder).
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../blocks/duty_det.sp
.temp 25
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 avt_mv_um=1.2
.param thi=100p thi2=100p tsw=100n ph=0 v0=0.35 cxl=0
* rshunt: 1e12 ohm from every node to ground, a convergence aid for the operating point (0.7 pA at vdd,
* 1e-5 of the block's 10 Mohm bleeds). At fast 0 C mismatch seed 5 it solved one run whose operating
* point had NaN in its Newton iterates, not a later one (2026-12-22 04:00 UTC): the sweep's mismatch
* command runs such a corner with --start uic. The figures of the block's header before 04:00 UTC were
* run without rshunt.
.options method=trap rshunt=1e12
.param tper=200p tedge=40p tcr=41.7p

* load stand-ins for the kit cells (port order as the kit: VSS VDD A Y), see the header
.subckt INVx4_kit_standin VSS VDD A Y
Nmn1 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn2 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn3 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn4 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmp1 Y A VDD VDD pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmp2 Y A VDD VDD pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmp3 Y A VDD VDD pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmp4 Y A VDD VDD pmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Ckit A VSS {1.0f*cap_scale}
.ends INVx4_kit_standin
.subckt INVx4_pbal_standin VSS VDD A Y
Nmn1 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn2 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn3 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmn4 Y A VSS VSS nmos_rvt l=20n nfin=3 asej={3*0.73e-15} adej={3*0.73e-15} psej={3*54e-9} pdej={3*54e-9}
Nmp1 Y A VDD VDD pmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nmp2 Y A VDD VDD pmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nmp3 Y A VDD VDD pmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nmp4 Y A VDD VDD pmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Ckit A VSS {1.0f*cap_scale}
.ends INVx4_pbal_standin
.subckt BUFx2_kit_standin VSS VDD A Y
Nmn1 m A VSS VSS nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmp1 m A VDD VDD pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmn2 Y m VSS VSS nmos_rvt l=20n nfin=6 asej={6*0.73e-15} adej={6*0.73e-15} psej={6*54e-9} pdej={6*54e-9}
Nmp2 Y m VDD VDD pmos_rvt l=20n nfin=6 asej={6*0.73e-15} adej={6*0.73e-15} psej={6*54e-9} pdej={6*54e-9}
Ckit A VSS {0.2f*cap_scale}
.ends BUFx2_kit_standin

* supplies: the block alone on vdd, the sources' drivers and the loads on vddl
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0
* 5 GHz clock: the source is low for thi (thi2 from tsw on), the driver inverts it
Vp1 p1 0 PULSE({vdd} 0 {ph} {tedge} {tedge} {thi-tedge} {tper})
Vp2 p2 0 PULSE({vdd} 0 {ph} {tedge} {tedge} {thi2-tedge} {tper})
Bsel s0 0 V = time < tsw ? v(p1) : v(p2)
Rs s0 s1 200
Xdrv vss vddl s1 in INVx4_kit_standin
* on in: block-to-block wire, the link (wire and a kit INVx4 input), an optional extra load
Cwin in vss {1f*wire_scale*cap_scale}
Clink in vss {5f*wire_scale*cap_scale}
Xlink vss vddl in ylink INVx4_kit_standin
Cxl in vss {cxl}
* reference clock, 312.5 MHz, 25 ps 20-80% edges, through 100 ohm and its wire
Vck ck0 0 PULSE(0 {vdd} 0.4n {tcr} {tcr} {1.6n-tcr} 3.2n)
Rck ck0 clk 100
Cwck clk vss {1f*wire_scale*cap_scale}
* ammeter into clk (the block's load on clk_ref)
Vack clk clkd 0
* ammeter into in (the block's load on clk_out)
Vain in ind 0
Xdut ind clkd hi vdd vss duty_det
Cwhi hi vss {2f*wire_scale*cap_scale}
Xhl vss vddl hi yhi BUFx2_kit_standin
.ic v(xdut.a1)={v0} v(xdut.a2)={v0} v(xdut.la)=0 v(xdut.lb)={vdd} v(xdut.oa)=0 v(xdut.ob)={vdd} v(hi)={vdd}
.tran 0.5p 13.2n 0 0.5p
.save v(vdd) v(in) v(clk) v(hi) v(xdut.a2) v(xdut.r2) i(vdd) i(vain) i(vack)
.control
run
meas tran vddv avg v(vdd) from=0 to=0.1n
let vh = vddv/2
* compare instants (falling clk edges) that have 1.55 ns after them in the run
let tend = time[length(time)-1]
let nc = floor((tend - 2.0209e-9 - 1.56e-9)/3.2e-9) + 1
let dd = v(xdut.a2) - v(xdut.r2)
let k = 1
let tfk = 0
let ok = 1
meas tran hiprev find v(hi) at=1n
repeat $&nc
  meas tran tfk when v(clk)=vh fall=$&k
  let tr = tfk + 1.55e-9
  let tm0 = tfk - 200e-12
  meas tran hik find v(hi) at=$&tr
  meas tran dk avg dd from=$&tm0 to=$&tfk
  let tfps = tfk*1e12
  let dmv = dk*1e3
  echo "cmp_$&k tfall_ps = $&tfps hi_v = $&hik d_mv = $&dmv"
* where hi changed: its delay from the falling clk edge (50% to 50%)
  if (hik gt vh) ne (hiprev gt vh)
    meas tran thk when v(hi)=vh cross=1 td=$&tfk
    let dps = (thk - tfk)*1e12
    echo "hi_delay_ps = $&dps"
  end
  let hiprev = hik
  let k = k + 1
end
* the averages' difference from tser0 on, every 50 ps: its mean over the period of in (200 ps) before
* each point (tser0 beyond the run's end, as here, prints none; the sweep sets it to the duty step)
let tser0 = 100e-9
let tk = tser0
while tk le tend
  let tk0 = tk - 200e-12
  meas tran dsk avg dd from=$&tk0 to=$&tk
  let tkps = tk*1e12
  let dsmv = dsk*1e3
  echo "dser tk_ps = $&tkps d_mv = $&dsmv"
  let tk = tk + 50e-12
end
* window: the 20 periods of in before the last compare instant
let tw1 = tfk
let tw0 = tw1 - 4e-9
meas tran tr0 when v(in)=vh rise=1 td=$&tw0
let tdm = tr0 + 1p
let hsum = 0
let trprev = tr0
let j = 1
repeat 19
  meas tran tfj when v(in)=vh fall=$&j td=$&tdm
  meas tran trj when v(in)=vh rise=$&j td=$&tdm
  if tfj <= trprev
    let ok = 0
  end
  if trj <= tfj
    let ok = 0
  end
  let hsum = hsum + tfj - trprev
  let trprev = trj
  let j = j + 1
end
if ok = 0
  echo "Error: an edge measure of in failed"
end
let period = (trprev - tr0)/19
let duty_pct = 100*hsum/19/period
meas tran vinavg avg v(in) from=$&tr0 to=$&trprev
let area_pct = 100*vinavg/vddv
* edges of in (20-80%) at the first rise and fall of the window
let v20 = 0.2*vddv
let v80 = 0.8*vddv
meas tran ta when v(in)=v20 rise=1 td=$&tw0
meas tran tb when v(in)=v80 rise=1 td=$&tw0
meas tran tc when v(in)=v80 fall=1 td=$&tw0
meas tran td when v(in)=v20 fall=1 td=$&tw0
let rise_ps = (tb-ta)*1e12
let fall_ps = (td-tc)*1e12
* supply current of the block over whole reference periods (first to last compare instant)
meas tran tq0 when v(clk)=vh fall=1
meas tran iavg avg i(vdd) from=$&tq0 to=$&tw1
let idd_ua = -iavg*1e6
* load on in: charge into the block per period over the swing
let ipos = (i(vain) gt 0)*i(vain)
meas tran qin integ ipos from=$&tr0 to=$&trprev
let cin_ff = qin/19/vddv*1e15
* load on clk: charge into the block over the reference periods of the current window, over vdd
let ipc = (i(vack) gt 0)*i(vack)
meas tran qck integ ipc from=$&tq0 to=$&tw1
let nper = (tw1 - tq0)/3.2e-9
let cclk_ff = qck/nper/vddv*1e15
let period_ps = period*1e12
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty_pct"
echo "area_pct = $&area_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "idd_ua = $&idd_ua"
echo "cin_ff = $&cin_ff"
echo "cclk_ff = $&cclk_ff"
.endc
.end
