* dco_band: one unit of switched capacitor load on a ring stage of the dco.
*
* Topology: on each side, an NMOS switch from the ring output (drain) to an internal node (source), and
* an ideal capacitor (times cap_scale) from that node to vss. sel high turns both switches on and adds
* the capacitors to outp and outn; sel low leaves only the off switch's drain junction and overlap on
* the ring node. The switch sits on the ring side so that an off unit loads the ring with one small
* drain and not with the capacitor in series with a floating node.
*
* Ports: outp outn sel vss
* Parameter: units (default 1), a whole number. An instance with units = n is exactly n unit loads in
*   parallel (switch fins, capacitors and the internal nodes' wire loads all times n, one internal node
*   a side standing for the n joined ones); the dco uses units = 1, 2, 4, 8 for band0..band3, which is
*   the binary-weighted set of 1, 2, 4, 8 units a stage with 4 instances a stage instead of 15.
*
* Sizes and reasons:
*   - Cu = 3.0 fF a side (times cap_scale): the dco puts 1, 2, 4, 8 units on each stage for the band
*     bits band0..band3. The largest frequency step between adjacent bands is the one from band 0000
*     to 0001 (one unit on the lightest node), about Cu over the fastest band's node capacitance
*     (some 30 fF with the dco's fixed 6 fF): 9 to 14 % over the corners (bench dco). The DAC's span
*     within a band is 16 to 22 % (10 code bits at about 1 MHz a code or less), so that step leaves
*     27 to 50 % overlap; 15 units add about 1.7 times the fastest band's node capacitance, which with the DAC's
*     span covers 4.0 to 5.0 GHz at every corner (bench dco in the clean-clone CI run of commit 7b0fbd9, the idac's filter in: least overlap
*     30.5 % at slow, 105 C, doubled wire loads; the design runs before the filter in
*     docs/notes/ring-current-and-dac-step.md).
*   - Switch nfin = 8, l = 20n, slvt: the switch passes the ring swing (0 to vtop, up to about 0.45 V)
*     with its gate at vdd; at the top of the swing its gate drive is only vdd - vtop, so the lowest
*     threshold flavour is used; 8 fins (four times the first design's 2; Cu is five times its 0.6 fF)
*     keep the switch's on resistance (some 2 kohm, estimated) times Cu near 6 ps, a thirtieth of the
*     200 ps period, while an off switch adds only its small drain to the ring node.
*   - Rbp/Rbn 10 Mohm (times res_scale, divided by units): a DC path for the capacitor node, which an
*     off switch leaves floating. Without it the operating point of the fastest bands does not converge
*     (measured: ngspice fails gmin and source stepping at band 0000). With the switch on, 10 Mohm
*     bleeds at most 0.045 uA a unit side (0.45 V, the top of the swing); the 90 unit sides of band
*     1111 take about 2 uA together on average, under 0.5 % of the ring current at code 0. Its time
*     constant with Cu (30 us) is far beyond a period, so the load stays a capacitor.
*   - Wire load 0.15 fF on each internal node (capacitor side of each switch), times units (one for
*     each unit's node that the merged node stands for).
.subckt dco_band outp outn sel vss units=1
Nsp outp sel xp vss nmos_slvt l=20n nfin={8*units} asej={8*units*0.73e-15} adej={8*units*0.73e-15} psej={8*units*54e-9} pdej={8*units*54e-9}
Nsn outn sel xn vss nmos_slvt l=20n nfin={8*units} asej={8*units*0.73e-15} adej={8*units*0.73e-15} psej={8*units*54e-9} pdej={8*units*54e-9}
Cbp xp vss {units*3.0f*cap_scale}
Cbn xn vss {units*3.0f*cap_scale}
Cw_xp xp vss {units*0.15f*wire_scale*cap_scale}
Cw_xn xn vss {units*0.15f*wire_scale*cap_scale}
Rbp xp vss {10meg*res_scale/units}
Rbn xn vss {10meg*res_scale/units}
.ends dco_band
