* dco: the EGAL current-controlled ring oscillator (parent; .include'd by benches, instantiates
* dco_cell and dco_band by name).
*
* Topology: a ring of three dco_cell stages, s1 -> s2 -> s3, closed from s3 back to s1 with a crossing
* (s3's outp drives s1's inn and s3's outn drives s1's inp). Each cell is differentially non-inverting
* and inverts on each single-ended path, so with the crossing each single-ended path (inp1 -> outn1 ->
* inn2 ... ) is a ring of three inverters, odd, and cannot rest in a static state; the cells' latches hold
* the two paths in anti-phase. Every cell's vtop is itune: the ring is powered only by the current that
* the DAC sources into itune.
* Why three stages: with three, each single-ended path is itself an odd ring (four stages with a crossing
* make one ring of eight inverters, even, which has a latched state), and three stages give the highest
* frequency for a given current and node capacitance (f = I / (2 N C V), N = 3).
* Each stage's outputs carry binary-weighted band loads: dco_band with units = 1 on band0, 2 on band1,
* 4 on band2, 8 on band3 (15 units a stage; an instance of n units is n unit loads in parallel).
* A band bit at 1 adds load and lowers the frequency; band 0000 is the fastest band, 1111 the slowest.
*
* Ports: osc_p osc_n band3 band2 band1 band0 itune vss
*   osc_p, osc_n: the outputs of stage s3 (ring nodes), to the d2s buffer.
*   band3..band0: static band select from the logic (CMOS levels, most significant bit first).
*   itune: the current node; the idac's iout drives it.
*
* Fixed load Cf_* 6 fF (times cap_scale) on every ring node: the ring's current is set by the idac
*   (about 700 uA at 5 GHz, chosen for phase noise), and f = I / (2 N C V) then asks for a node
*   capacitance; without Cf_* (and with 2.4 fF band units) the bands ran about 20 % too fast
*   for that current (scratch copy of bench dco: 3.02 to 9.79 GHz at typical, 25 C, and the
*   slowest point at fast, 105 C, 4.35 GHz, above the specification's 4.0 GHz). 6 fF on some 30 fF a node moves every band down alike
*   and leaves the ratio of band unit to node capacitance (the overlap of the fastest bands) as it was.
*
* Wire loads (stated loads): 1.0 fF on every net that joins two blocks here (every ring node, osc_p,
* osc_n and itune), 2.0 fF on each band select net (they come from the logic), each times wire_scale
* and cap_scale. The leaves carry their own 0.15 fF loads.
*
* Measured (bench dco, schematic, with idac and d2s, 10 code bits, the idac's reference filter in; the
* clean-clone CI run of commit 7b0fbd9): typical, 0 C, wire_scale 1: 2.42 GHz (band 1111, code 0) to
*   7.85 GHz (band 0000, code 1023), least band overlap 42 %; band 0100 runs 4.54 / 5.01 / 5.46 GHz at
*   codes 0 / 512 / 1023 (tests/cases/tuning_typical_0c.csv). At typical, 25 C, bench model put 5.0 GHz
*   at code 428 of band 0100, 0.90 MHz a code. Over the corners (0 and 105 C, wire loads single and
*   doubled) the range runs from 3.71 GHz (the highest bottom, fast, 105 C) to 5.90 GHz (the lowest top,
*   slow, 0 C, doubled loads), the least overlap 30.5 % (slow, 105 C, doubled loads), no stall. The
*   design runs before the filter (docs/notes/ring-current-and-dac-step.md) ran 2 to 5 % faster.
.subckt dco osc_p osc_n band3 band2 band1 band0 itune vss
xs1 osc_n osc_p a1p a1n itune vss dco_cell
xs2 a1p a1n a2p a2n itune vss dco_cell
xs3 a2p a2n osc_p osc_n itune vss dco_cell
Cw_a1p a1p vss {1.0f*wire_scale*cap_scale}
Cw_a1n a1n vss {1.0f*wire_scale*cap_scale}
Cw_a2p a2p vss {1.0f*wire_scale*cap_scale}
Cw_a2n a2n vss {1.0f*wire_scale*cap_scale}
Cw_osc_p osc_p vss {1.0f*wire_scale*cap_scale}
Cw_osc_n osc_n vss {1.0f*wire_scale*cap_scale}
Cw_itune itune vss {1.0f*wire_scale*cap_scale}
Cw_band3 band3 vss {2.0f*wire_scale*cap_scale}
Cw_band2 band2 vss {2.0f*wire_scale*cap_scale}
Cw_band1 band1 vss {2.0f*wire_scale*cap_scale}
Cw_band0 band0 vss {2.0f*wire_scale*cap_scale}
* fixed node loads (see above)
Cf_a1p a1p vss {6f*cap_scale}
Cf_a1n a1n vss {6f*cap_scale}
Cf_a2p a2p vss {6f*cap_scale}
Cf_a2n a2n vss {6f*cap_scale}
Cf_osc_p osc_p vss {6f*cap_scale}
Cf_osc_n osc_n vss {6f*cap_scale}
* band loads of stage s1
xb1_0 a1p a1n band0 vss dco_band units=1
xb1_1 a1p a1n band1 vss dco_band units=2
xb1_2 a1p a1n band2 vss dco_band units=4
xb1_3 a1p a1n band3 vss dco_band units=8
* band loads of stage s2
xb2_0 a2p a2n band0 vss dco_band units=1
xb2_1 a2p a2n band1 vss dco_band units=2
xb2_2 a2p a2n band2 vss dco_band units=4
xb2_3 a2p a2n band3 vss dco_band units=8
* band loads of stage s3
xb3_0 osc_p osc_n band0 vss dco_band units=1
xb3_1 osc_p osc_n band1 vss dco_band units=2
xb3_2 osc_p osc_n band2 vss dco_band units=4
xb3_3 osc_p osc_n band3 vss dco_band units=8
.ends dco
