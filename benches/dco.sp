* bench dco: oscillator tuning of EGAL (idac -> dco -> d2s -> link load), every band at codes 0, 512, 1023
*
* Circuit: the idac's iout drives the dco's itune; the dco's osc_p/osc_n drive the d2s buffer
* (blocks/d2s.sp), whose clk output is loaded by a kit INVx4_ASAP7_75t_R and 5 fF of link wire.
* The code bits (code9..code0) and band bits (band3..band0) come from DC voltage sources at 0 or vdd:
* they stand for the static logic levels that the logic's kit-cell drivers hold during a band or a code.
* Wire loads: the dco writes its own (ring nodes, osc_p, osc_n, itune 1.0 fF; band bits 2.0 fF); the
* code bits' 2.0 fF from the logic are written here, as egal_analog does.
*
* Sweep: all 16 bands, each at codes 0, 512 and 1023. The DAC is binary weighted from one mirror with
* equal current per fin in every leg, so its current and the ring's frequency are monotonic in the code:
* code 0 and code 1023 are a band's bottom and top (what f_low, f_high and the overlap need), and 512
* (the MSB alone, the worst major carry) is the middle point.
* Each point is a fresh transient (reset, then tran) from a balanced start: the operating point is solved
* with every ring node held at 0.20 V except osc_p at 0.21 V (a stated 10 mV imbalance on one stage,
* so that leaving the symmetric state does not rest on numerical noise), then released at t = 0.
* The frequency is counted over 5 periods of v(osc_p) - v(osc_n) (rising zero crossings 1 and 6 after
* 0.4 ns; in scratch runs the ring had full swing within the first period). The run lasts 0.4 ns + 6.5 expected periods: a
* band's code 0 expects 1.3 times the period of the band before's code 0 (bands get slower with the
* band number), codes 512 and 1023 expect the period of their band's code 0 (the frequency rises with
* the code); the first point expects 0.39 ns. A point that misses its crossings is run once more, twice
* as long. A point stalls when the crossings are still missing or the swing of osc_p over the last two
* expected periods is below 0.1 V; a stalled point prints a frequency of 0.
* Printed: one line "pt BAND CODE FREQ_HZ" a point (BAND 0..15 as the binary band3..band0, CODE 0..1023),
* then "swing BAND CODE V"; benches/dco_post.py reads them from the log.
* Step: 1 ps maximum, trap integration. Halving it once to 0.5 ps moved the frequency by 0.006 %
* (scratch check at typical, 25 C, band 0101, code 120, 5.018 GHz over 20 periods), far below one
* DAC step (0.145 %).
.include blocks/dco.sp
.include blocks/d2s.sp
.options method=trap
vdd vdd 0 {vdd}
* static code and band levels: parameters that the control loop alters (then reset: a fresh circuit a point)
.param lc9=0 lc8=0 lc7=0 lc6=0 lc5=0 lc4=0 lc3=0 lc2=0 lc1=0 lc0=0 lb3=0 lb2=0 lb1=0 lb0=0
vc9 c9 0 {lc9}
vc8 c8 0 {lc8}
vc7 c7 0 {lc7}
vc6 c6 0 {lc6}
vc5 c5 0 {lc5}
vc4 c4 0 {lc4}
vc3 c3 0 {lc3}
vc2 c2 0 {lc2}
vc1 c1 0 {lc1}
vc0 c0 0 {lc0}
vb3 b3 0 {lb3}
vb2 b2 0 {lb2}
vb1 b1 0 {lb1}
vb0 b0 0 {lb0}
Cw_c9 c9 0 {2.0f*wire_scale*cap_scale}
Cw_c8 c8 0 {2.0f*wire_scale*cap_scale}
Cw_c7 c7 0 {2.0f*wire_scale*cap_scale}
Cw_c6 c6 0 {2.0f*wire_scale*cap_scale}
Cw_c5 c5 0 {2.0f*wire_scale*cap_scale}
Cw_c4 c4 0 {2.0f*wire_scale*cap_scale}
Cw_c3 c3 0 {2.0f*wire_scale*cap_scale}
Cw_c2 c2 0 {2.0f*wire_scale*cap_scale}
Cw_c1 c1 0 {2.0f*wire_scale*cap_scale}
Cw_c0 c0 0 {2.0f*wire_scale*cap_scale}
xidac c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 itune vdd 0 idac
xdco osc_p osc_n b3 b2 b1 b0 itune 0 dco
xd2s osc_p osc_n clk vdd 0 d2s
Cw_clk clk 0 {1.0f*wire_scale*cap_scale}
Cl_link clk 0 {5f*wire_scale*cap_scale}
xl 0 vdd clk clk_b INVx4_ASAP7_75t_R
.ic v(osc_p)=0.21 v(osc_n)=0.20 v(xdco.a1p)=0.20 v(xdco.a1n)=0.20 v(xdco.a2p)=0.20 v(xdco.a2n)=0.20
.control
* Counters live in the const plot; each transient's results pass through shell variables, because
* destroy all removes the transient's plot after each point.
let vv = @vdd[dc]
let codes = vector(3)
let codes[0] = 0
let codes[1] = 512
let codes[2] = 1023
* tper: the period expected at the next point, to size the run (0.4 ns start + 6.5 periods)
let tper = 0.3n
let b = 0
while b < 16
  let bb = b
  let bit = 3
  while bit >= 0
    let w = 2^bit
    if bb >= w
      let lv = vv
      let bb = bb - w
    else
      let lv = 0
    end
    alterparam lb$&bit = $&lv
    let bit = bit - 1
  end
  let ci = 0
  while ci < 3
    let code = codes[ci]
    let cc = code
    let bit = 9
    while bit >= 0
      let w = 2^bit
      if cc >= w
        let lv = vv
        let cc = cc - w
      else
        let lv = 0
      end
      alterparam lc$&bit = $&lv
      let bit = bit - 1
    end
    if ci eq 0
      let test = 1.3*tper
    else
      let test = tper
    end
    let tries = 0
    let fr = 0
    while tries < 2
      * the stop time on a whole picosecond: a stop time at an arbitrary float left ngspice a last
      * step of some 1e-24 s, and the run aborted at its very end (docs/notes/dco-bench-stop-time.md)
      let tstop = 1e-12*ceil((0.4e-9 + 6.5*test*(1 + tries))/1e-12)
      let tsw = tstop - 2*test
      set tstopv = "$&tstop"
      set tswv = "$&tsw"
      reset
      tran 1p $tstopv 0 1p
      let t1 = -1
      let t2 = -1
      let sw = 0
      meas tran t1 when v(osc_p)=v(osc_n) rise=1 td=0.4n
      meas tran t2 when v(osc_p)=v(osc_n) rise=6 td=0.4n
      meas tran sw pp v(osc_p) from=$tswv to=$tstopv
      if t1 > 0 and t2 > t1 and sw > 0.1
        let frl = 5/(t2 - t1)
      else
        let frl = 0
      end
      set frs = "$&frl"
      set sws = "$&sw"
      destroy all
      let fr = $frs
      if fr > 0
        let tries = 2
      else
        let tries = tries + 1
      end
    end
    if ci eq 0
      if fr > 0
        let tper = 1/fr
      end
    end
    echo pt $&b $&code $frs
    echo swing $&b $&code $sws
    let ci = ci + 1
  end
  let b = b + 1
end
.endc
.end
