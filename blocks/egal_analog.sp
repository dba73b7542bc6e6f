* egal_analog: the analog half of EGAL, every block of the loop wired together.
*
* Ports (blocks and ports page; the corrector's trim and duty_hi ports come with dcc_trim and duty_det):
*   ref            reference input (312.5 MHz from the bench's 100 ohm source)
*   clk_out        the 5.0 GHz clock to the link; until the corrector is built it is the d2s output
*   band3..band0   band select from the logic (1 adds ring capacitance, lowers the frequency)
*   dac9..dac0     DAC code from the logic, 10 bits (larger code, more current, higher frequency)
*   early          bang-bang decision to the logic: 1 = the reference edge came first, speed up
*   fb             the divided clock (312.5 MHz) to the logic, for the band search
*   clk_ref        the buffered reference that clocks the logic
*   vdd vss        the one supply
*
* Topology:
*   ref -> refbuf -> ckr -+-> bbpd clk          bbpd d <- fb <- div16 <- clk <- d2s <- osc_p/osc_n <- dco
*                         +-> clk_ref (logic)   bbpd q -> early (logic)          dco itune <- idac <- dac9..0
* clk (the d2s output) feeds div16 and is clk_out.
*
* Stated wire loads (times wire_scale and cap_scale), written here for the nets that this level joins:
*   ref              1.0 fF  (input pin to refbuf)
*   ckr = clk_ref    3.0 fF  (1.0 fF joining refbuf and bbpd, 2.0 fF on to the logic)
*   fb               3.0 fF  (1.0 fF joining div16 and bbpd, 2.0 fF on to the logic)
*   early            2.0 fF  (bbpd to the logic)
*   dac9..dac0       2.0 fF each (logic to idac)
*   clk = clk_out    1.0 fF  (d2s to div16; the link's 5 fF and INVx4 are the bench's load on clk_out)
*   earlyb           0.15 fF (the detector's unused complement, a net inside this level)
* The dco carries the loads of osc_p, osc_n, itune (1.0 fF each) and of band3..band0 (2.0 fF each) itself.
.subckt egal_analog ref clk_out band3 band2 band1 band0 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ early fb clk_ref vdd vss
xrefbuf ref clk_ref vdd vss refbuf
xbbpd clk_ref fb early earlyb vdd vss bbpd
xidac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 itune vdd vss idac
xdco osc_p osc_n band3 band2 band1 band0 itune vss dco
xd2s osc_p osc_n clk_out vdd vss d2s
xdiv clk_out fb vdd vss div16
Cw_ref ref vss {1.0f*wire_scale*cap_scale}
Cw_ckr clk_ref vss {3.0f*wire_scale*cap_scale}
Cw_fb fb vss {3.0f*wire_scale*cap_scale}
Cw_early early vss {2.0f*wire_scale*cap_scale}
Cw_earlyb earlyb vss {0.15f*wire_scale*cap_scale}
Cw_clk clk_out vss {1.0f*wire_scale*cap_scale}
Cw_dac9 dac9 vss {2.0f*wire_scale*cap_scale}
Cw_dac8 dac8 vss {2.0f*wire_scale*cap_scale}
Cw_dac7 dac7 vss {2.0f*wire_scale*cap_scale}
Cw_dac6 dac6 vss {2.0f*wire_scale*cap_scale}
Cw_dac5 dac5 vss {2.0f*wire_scale*cap_scale}
Cw_dac4 dac4 vss {2.0f*wire_scale*cap_scale}
Cw_dac3 dac3 vss {2.0f*wire_scale*cap_scale}
Cw_dac2 dac2 vss {2.0f*wire_scale*cap_scale}
Cw_dac1 dac1 vss {2.0f*wire_scale*cap_scale}
Cw_dac0 dac0 vss {2.0f*wire_scale*cap_scale}
.ends egal_analog
