* egal_analog: the analog half of EGAL, every block of the loop and of the duty-cycle corrector wired together.
*
* Ports (the blocks and ports page):
*   ref            reference input (312.5 MHz from the bench's 100 ohm source)
*   clk_out        the 5.0 GHz clock to the link, from the duty-cycle corrector (dcc_trim)
*   band3..band0   band select from the logic (1 adds ring capacitance, lowers the frequency)
*   dac9..dac0     DAC code from the logic, 10 bits (larger code, more current, higher frequency)
*   trim5..trim0   duty trim code from the logic, 6 bits (code 32 the centre; a larger code lowers
*                  the duty of clk_out: blocks/dcc_trim.sp)
*   bias_fast      the idac's fast-start control from the logic (1: Rf shorted, blocks/idac.sp), high in the
*                  logic's reset and its first sequencer state (BIAS), low after it. One port more than the page
*                  of blocks and ports lists for egal_analog (its list goes trim5..trim0 early fb ...)
*   early          bang-bang decision to the logic: 1 = the reference edge came first, speed up
*   fb             the divided clock (312.5 MHz) to the logic, for the band search
*   clk_ref        the buffered reference that clocks the logic
*   duty_hi        the duty detector's decision to the logic: 1 = clk_out's duty is above 50%
*   vdd vss        the one supply
*
* Topology:
*   ref -> refbuf -> clk_ref -+-> bbpd clk         bbpd d <- fb <- div16 <- clk <- d2s <- osc_p/osc_n <- dco
*                             +-> duty_det clk     bbpd q -> early (logic)          dco itune <- idac <- dac9..0
*                             +-> clk_ref (logic)
*   clk (the d2s output) -+-> div16 (the loop's feedback)
*                         +-> dcc_trim (trim5..0) -> clk_out -+-> the link (the bench's load: 5 fF and a kit INVx4)
*                                                             +-> duty_det in -> duty_hi (logic)
* The divider takes clk before the corrector, so that a trim code moves clk_out's edges and not the
* loop's feedback: the loop does not see the trim, and a trim search while locked disturbs no phase.
* duty_det compares on clk_ref's edge (its own clock, the one the logic's synchroniser runs on).
*
* Stated wire loads (times wire_scale and cap_scale), written here for the nets that this level joins:
*   ref              1.0 fF  (input pin to refbuf)
*   clk_ref          4.0 fF  (1.0 fF joining refbuf and bbpd, 1.0 fF on to duty_det, 2.0 fF on to the logic)
*   fb               3.0 fF  (1.0 fF joining div16 and bbpd, 2.0 fF on to the logic)
*   early            2.0 fF  (bbpd to the logic)
*   dac9..dac0       2.0 fF each (logic to idac)
*   trim5..trim0     2.0 fF each (logic to dcc_trim)
*   bias_fast        2.0 fF  (logic to idac)
*   duty_hi          2.0 fF  (duty_det to the logic)
*   clk              1.0 fF  (d2s to div16 and dcc_trim)
*   clk_out          1.0 fF  (dcc_trim to duty_det; the link's 5 fF and INVx4 are the bench's load on clk_out)
*   earlyb           0.15 fF (the detector's unused complement, a net inside this level)
* The dco carries the loads of osc_p, osc_n, itune (1.0 fF each) and of band3..band0 (2.0 fF each) itself.
.subckt egal_analog ref clk_out band3 band2 band1 band0 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim5 trim4 trim3 trim2 trim1 trim0 bias_fast early fb clk_ref duty_hi vdd vss
xrefbuf ref clk_ref vdd vss refbuf
xbbpd clk_ref fb early earlyb vdd vss bbpd
xidac dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 bias_fast itune vdd vss idac
xdco osc_p osc_n band3 band2 band1 band0 itune vss dco
xd2s osc_p osc_n clk vdd vss d2s
xdiv clk fb vdd vss div16
xtrim clk clk_out trim5 trim4 trim3 trim2 trim1 trim0 vdd vss dcc_trim
xdet clk_out clk_ref duty_hi vdd vss duty_det
Cw_ref ref vss {1.0f*wire_scale*cap_scale}
Cw_ckr clk_ref vss {4.0f*wire_scale*cap_scale}
Cw_fb fb vss {3.0f*wire_scale*cap_scale}
Cw_early early vss {2.0f*wire_scale*cap_scale}
Cw_earlyb earlyb vss {0.15f*wire_scale*cap_scale}
Cw_clk clk vss {1.0f*wire_scale*cap_scale}
Cw_clk_out clk_out vss {1.0f*wire_scale*cap_scale}
Cw_duty_hi duty_hi vss {2.0f*wire_scale*cap_scale}
Cw_bias_fast bias_fast vss {2.0f*wire_scale*cap_scale}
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
Cw_trim5 trim5 vss {2.0f*wire_scale*cap_scale}
Cw_trim4 trim4 vss {2.0f*wire_scale*cap_scale}
Cw_trim3 trim3 vss {2.0f*wire_scale*cap_scale}
Cw_trim2 trim2 vss {2.0f*wire_scale*cap_scale}
Cw_trim1 trim1 vss {2.0f*wire_scale*cap_scale}
Cw_trim0 trim0 vss {2.0f*wire_scale*cap_scale}
.ends egal_analog
