# Logic: the filter's datapath was too long for 3.2 ns at the slow corner

**What was run (an estimate, not the flow).** Yosys 0.69 (read_slang, synth -flatten, dfflibmap and
abc -D 3200 on the kit's RVT SS NLDM libraries: SIMPLE, AO, OA, INVBUF, SEQ), then OpenSTA on the
mapped netlist with ideal clocks: clk_ref at 3200 ps, fb at 1390 ps (the fastest band's fb, some
720 MHz) as an asynchronous group, inputs 500 ps after clk_ref, outputs at 0, no placement, no buffering,
no resizing, no derate. The kit's stock OpenROAD flow (placement, repair_design, repair_timing, both
corners, 5% derate) was not run here: that is bench flow's.

**What failed.** The worst clk_ref path took 3.93 ns (slack -769 ps): gear register (fanout 22) ->
the gear's gain fields -> the step decode -> integ + s ki (26 bits) -> clamp -> + s kp (26 bits) ->
clamp -> + the dither error -> code, most of it two carry chains and two clamps in series.

**Fix.** The proportional path no longer waits for the integrator's update: y = clamp(integ + s (kp +
ki)) in parallel with integ' = clamp(integ + s ki). The two forms are equal at every value, because kp
and ki steps carry the same sign s: where integ + s ki clamps at a rail, adding s kp goes further past
the same rail and clamps again (tests/rtl/tb_pi_filter.sv's rail phases C and D and the replays of
tests/test_ctrl.py agree with the unchanged egal/ctrl.py). After the change the worst path is 3.23 ns
(slack -72 ps, three endpoints below zero) at the slow corner with minimum-size, unbuffered cells;
the flow's resizing and buffering and its 5% derate decide the real figure. Area 411 um2 (40% in
the 412 flip-flops). If the flow does not close, the next step is a register after kp + ki (it changes
only at a gear shift or a register write).
