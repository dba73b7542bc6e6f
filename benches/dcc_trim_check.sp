* dcc_trim_check: design deck for blocks/dcc_trim.sp (a scratch design aid, not a sign-off bench)
*
* What it does: d2s is driven as in benches/d2s_check.sp (two complementary trapezoids shaped
*   like the ring's outputs, vss..vtop, rise and fall each a third of the period, through 300 ohm
*   and 1 fF of block-to-block wire on each input). The d2s output `in` carries 1 fF of
*   block-to-block wire (it joins d2s, div16 and dcc_trim), the clock input of div16's first
*   tspc_div2 and the dcc_trim input. The divider's clock input is a 0.19 fF capacitor (its four
*   fins of gate at typical, blocks/tspc_div2.sp): with the divider itself in the deck the
*   operating point failed at slow 0 C (NaN on every node), and the divider's own recipe, a uic
*   start from set states (blocks/div16.sp), would start the d2s's self-bias from 0 V too. dcc_trim drives its real loads on out: 1 fF of block-to-block wire, the link
*   (5 fF of wire and a copy of the kit INVx4_ASAP7_75t_R, as in benches/d2s_check.sp) and the
*   duty detector's input (duty_det is not built yet: 3 fF plus 1 fF of wire stand in).
*   The trim bits are static levels (0 or vdd) through 1.4 kohm, the on-resistance of a kit
*   BUFx2_ASAP7_75t_R output (its 6-fin output devices, 1.0-1.4 kohm at tt), each with the
*   2.0 fF of wire that egal_analog writes on a logic net. The ring sources are ideal and only
*   stand in for the ring while designing; the sign-off benches use the real loop.
*
* Trim: .param code (0..63) below, MSB trim5; code 32 is the neutral centre, a larger code
*   lowers the duty of out. benches/dcc_trim_sweep.py steps the code through 0..63 in one run
*   from a copy of this deck (the lines between the TRIM markers are replaced).
*
* Corner: set for typical (tt, 0.70 V, 25 C, res_scale = cap_scale = 1) at 5.0 GHz, vtop 0.5 V.
*   For another corner change the lines marked CORNER; the design runs used slow = 7nm_SS,
*   105 C (and 0 C), vdd 0.665, scales 1.2, vtop 0.40; fast = 7nm_FF, 0 C (and 105 C), vdd 0.735,
*   scales 0.8, vtop 0.60; typical also at 0 and 105 C (benches/dcc_trim_sweep.py writes them).
*
* Figures (standard output, name = number), over 8 cycles after 6 ns (d2s settles from its DC
*   start in about 6 ns, benches/d2s_check.sp): period_ps, duty_pct (high time of out over the
*   period at vdd/2), duty_in_pct (the same at in, the d2s output), delay_rise_ps (in rising
*   through vdd/2 to out rising through vdd/2), delay_fall_ps, idd_ua (mean current of the
*   dcc_trim supply alone; d2s, the divider and the loads have their own supplies), power_uw.
*   A missing edge prints an Error line.
*
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../blocks/d2s.sp
.include ../blocks/dcc_trim.sp
* CORNER: model file above, temperature and parameters below
.temp 25
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 avt_mv_um=1.2
.param vtop=0.5
* INPUT: ring frequency
.param fin=5e9
.param tper={1/fin} tedge={tper/3} thigh={tper/2-tper/3}
* TRIM-BEGIN
.param code=32
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vt5 st5 0 {b5*vdd}
Vt4 st4 0 {b4*vdd}
Vt3 st3 0 {b3*vdd}
Vt2 st2 0 {b2*vdd}
Vt1 st1 0 {b1*vdd}
Vt0 st0 0 {b0*vdd}
* TRIM-END
.options method=trap

* load stand-in for the kit cell (port order as the kit: VSS VDD A Y), as in benches/d2s_check.sp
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

* supplies: d2s on vdd, dcc_trim alone on vddt, the load cell on vddl
Vdd vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vddl vddl 0 {vdd}
Vss vss 0 0

* ring-shaped complementary inputs through 300 ohm, with the block-to-block wire
Vsp sp 0 pulse(0 {vtop} 0 {tedge} {tedge} {thigh} {tper})
Vsn sn 0 pulse({vtop} 0 0 {tedge} {tedge} {thigh} {tper})
Rsp sp inp 300
Rsn sn inn 300
Cwp inp vss {1f*wire_scale*cap_scale}
Cwn inn vss {1f*wire_scale*cap_scale}
Xd2s inp inn in vdd vss d2s

* the d2s output: block-to-block wire, the divider's clock input (stand-in), the corrector
Cwi in vss {1f*wire_scale*cap_scale}
Cdiv in vss {0.19f*cap_scale}

* trim bits: a kit buffer's output resistance and the logic net's wire
Rt5 st5 trim5 1.4k
Rt4 st4 trim4 1.4k
Rt3 st3 trim3 1.4k
Rt2 st2 trim2 1.4k
Rt1 st1 trim1 1.4k
Rt0 st0 trim0 1.4k
Cwt5 trim5 vss {2f*wire_scale*cap_scale}
Cwt4 trim4 vss {2f*wire_scale*cap_scale}
Cwt3 trim3 vss {2f*wire_scale*cap_scale}
Cwt2 trim2 vss {2f*wire_scale*cap_scale}
Cwt1 trim1 vss {2f*wire_scale*cap_scale}
Cwt0 trim0 vss {2f*wire_scale*cap_scale}

Xdcc in out trim5 trim4 trim3 trim2 trim1 trim0 vddt vss dcc_trim

* next stages on out: wire, the link, the duty detector (stand-in)
Cwo out vss {1f*wire_scale*cap_scale}
Clink out vss {5f*wire_scale*cap_scale}
Xlink vss vddl out ylink INVx4_kit_standin
Cdet out vss {3f*cap_scale}
Cwdet out vss {1f*wire_scale*cap_scale}

* start: the ring sources' first levels and d2s's self-biased gate nodes set, every other node
* from 0 V (uic). A DC operating point of d2s with dcc_trim puts in near 0.54 V (d2s at rest,
* d2s.sp) and the corrector's six stages near their thresholds; it failed to converge (NaN on
* every node) for 2 of 10 mismatch seeds at typical.
.ic v(inp)=0 v(inn)={vtop} v(xd2s.gp)={vdd/2} v(xd2s.gn)={vdd/2} v(xd2s.ap)={vdd/2} v(xd2s.an)={vdd/2}
.tran 0.5p 9n 0 0.5p uic

* CONTROL-BEGIN
.control
run
* the supply value as a scalar (a name vdd here would be the node's vector)
meas tran vddv avg v(vdd) from=0 to=1n
let vh = vddv / 2
let t0 = 6n
meas tran tr0 when v(out)=vh rise=1 td=t0
let tdm = tr0 + 1p
let hsum = 0
let k = 1
let ok = 1
let trprev = tr0
* a failed meas keeps its old value: each edge must come after the one before it
repeat 8
  meas tran tfk when v(out)=vh fall=$&k td=$&tdm
  meas tran trk when v(out)=vh rise=$&k td=$&tdm
  if tfk <= trprev
    let ok = 0
  end
  if trk <= tfk
    let ok = 0
  end
  let hsum = hsum + tfk - trprev
  let trprev = trk
  let k = k + 1
end
if ok = 0
  echo "Error: an edge measure of out failed (too few cycles after settling, or no toggling)"
end
let period = (trprev - tr0) / 8
let duty = 100 * hsum / 8 / period
* the same at in (the d2s output), over the 8 cycles that start before tr0
meas tran ti0 when v(in)=vh rise=1 td=$&t0
let tdi = ti0 + 1p
let hin = 0
let k = 1
let tiprev = ti0
repeat 8
  meas tran tfi when v(in)=vh fall=$&k td=$&tdi
  meas tran tri when v(in)=vh rise=$&k td=$&tdi
  if tfi <= tiprev
    let ok = 0
  end
  if tri <= tfi
    let ok = 0
  end
  let hin = hin + tfi - tiprev
  let tiprev = tri
  let k = k + 1
end
if ok = 0
  echo "Error: an edge measure of in failed"
end
let duty_in = 100 * hin / (tiprev - ti0)
* edge positions: the input edge at or after t0 to the next out edge of the same sense
meas tran txr when v(in)=vh rise=1 td=$&t0
meas tran tor when v(out)=vh rise=1 td=$&txr
meas tran txf when v(in)=vh fall=1 td=$&t0
meas tran tof when v(out)=vh fall=1 td=$&txf
let dlyr = tor - txr
let dlyf = tof - txf
* supply current of dcc_trim over the same whole cycles
meas tran iavg avg i(Vddt) from=$&tr0 to=$&trprev
let idd = -iavg
let pwr = idd * vddv
let period_ps = period * 1e12
let delay_rise_ps = dlyr * 1e12
let delay_fall_ps = dlyf * 1e12
let idd_ua = idd * 1e6
let power_uw = pwr * 1e6
echo "period_ps = $&period_ps"
echo "duty_pct = $&duty"
echo "duty_in_pct = $&duty_in"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc
* CONTROL-END
.end
