# egal_ctrl constraints for the kit's stock OpenROAD flow and for flow/flow.py's timing runs.
# Units are the ASAP7 Liberty's: ps and fF.
#
# Every budget counts from the clock's edge at the logic's ports. The analog half (egal_analog) and
# the register port are timed to clk_ref at the logic's boundary: the detector is clocked by the same
# buffered reference that reaches clk_ref, so none of these budgets moves with the logic's own clock
# tree, whose latency the timer adds on the register side.

current_design egal_ctrl

# ---- clocks --------------------------------------------------------------------------------------
# clk_ref: the 312.5 MHz reference after refbuf, through a kit cell: 3.2 ns.
create_clock -name clk_ref -period 3200 [get_ports clk_ref]

# fb: the divided feedback, the clock of fb_counter alone (rtl/band_search.sv). It runs at the
# oscillator's frequency / 16, at most about 2.3 times the reference at the fastest band (the
# counter's own comment): 1390 ps, some 720 MHz.
create_clock -name fb -period 1390 [get_ports fb]

# The reference's own jitter is a fraction of a picosecond (its white floor of -150 dBc/Hz gives
# about 0.3 ps rms up to half the reference rate); the uncertainty stands for the skew between
# refbuf's branch to the detector and its branch to the logic's clk_ref, which no extraction gives:
# 20 ps for setup, 10 ps for hold.
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# fb and clk_ref are asynchronous (fb's phase is free until lock). The only crossing is the Gray
# copy of the fb count into clk_ref's two-flop synchroniser: one bit changes at a time, and the
# bits must reach the first flop within half of the fastest fb period (695 ps) of each other, so
# that the first flop never sees two counts at once. No hold check across the crossing. The first
# flop (gray_s1) takes clk_ref's falling edge, half a period from fb's edges in lock, and the second
# its rising edge: that path is a half-period path (1600 ps, its metastability margin), timed as
# such from the clock's two edges with no constraint of its own.
set_max_delay 695 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# ---- drivers and loads ---------------------------------------------------------------------------
# Every input is taken from a kit BUFx2_ASAP7_75t_R (the page of blocks and ports); clocks too.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# band, dac, trim and bias_fast drive a kit BUFx2_ASAP7_75t_R at the analog half (0.53 fF at its input, TT
# Liberty) through the stated 2.0 fF of logic-to-analog wire: 2.53 fF.
set analog_out [get_ports {band[*] dac[*] trim[*] bias_fast}]
set_load 2.53 $analog_out

# The register port and the status bits go to the SoC's logic, which is not specified: the same
# kit BUFx2 input and 2.0 fF of wire.
set soc_out [get_ports {reg_rdata[*] gear[*] lock lol cal_fail dcc_done}]
set_load 2.53 $soc_out

# ---- inputs from the analog half -----------------------------------------------------------------
# early: the detector's decision, made at a rising reference edge and acted on at the next one (the loop
# model's latency of one cycle). It leaves the sense-amplifier flop at its clock-to-q after the edge and
# passes a kit BUFx2, as clk_ref does. Near a tie the detector resolves slowly: at the slow corner its
# clock-to-q was 83 to 101 ps at 20 ps from its trip point, 119 to 273 ps at 1 ps, 150 to 362 ps at 0.5 ps
# and 348 to 574 ps at 0.1 ps (benches/bbpd_check.sp at ss, 0.665 V, 105 C), and it grows without bound
# closer in. The logic takes early with one flop on clk_ref's falling edge (early_q in rtl/egal_ctrl.sv),
# whose Q alone the filter and the lock detector read. The detector's budget is that flop's: the half
# period less the flop's setup (at most 40 ps in the slow Liberty's table of DFFLQNx1_ASAP7_75t_R) and the
# setup uncertainty (20 ps): max 1600 - 40 - 20 = 1540. The earliest change at the logic's port is the
# clk_ref edge itself (min 0: no credit for the detector's clock-to-q).
set_input_delay -clock clk_ref -min 0 [get_ports early]
set_input_delay -clock clk_ref -max 1540 [get_ports early]

# The capture flop's own resolution time: a detector that resolves at the falling edge leaves the flop
# itself near its tie, and the flop then has only what its path to the rising edge leaves it. Its Q
# reaches the selects of the 2:1 multiplexers between next values worked out for both decisions (the
# filter's integrator, proportional path, dither, code and window counters, the code register) and the
# lock detector's few gates (its run of equal decisions against run_max, also worked out for both
# decisions: the latest endpoint, its good-window count, 518 ps after the flop's clock pin at slow on the
# routed layout of bench flow, 216.7 ps inside this bound; 597 ps when the compare came after the choice,
# 14.75 ps inside it on the first layout, and 2.75 ps with the slip detector's gates added). Its path from the flop's clock pin (clock-to-q, the buffers of its fanout, those
# gates, setup, uncertainty and the clock trees' skew) is held to 800 ps of the half period: the lock
# detector's gates fit, an adder (1.3 to 1.5 ns at slow) does not, and the flop keeps the rest of the half
# period, 800 ps and the slack on this bound, to resolve beyond its nominal clock-to-q. The flop is the
# one cell that synthesis names after early_q (a bound from a clock edge would take in the clock tree's
# own pins as well).
set_max_delay 800 -from [get_cells early_q*]

# duty_hi: the duty detector's output, clocked by the oscillator's clock, hence asynchronous to
# clk_ref; two flops synchronise it (rtl/dcc_search.sv). It is bounded, not timed: it reaches the
# first flop within half a reference period, and has no hold check.
set_input_delay -clock clk_ref 0 [get_ports duty_hi]
set_max_delay 1600 -from [get_ports duty_hi]
set_false_path -hold -from [get_ports duty_hi]

# ---- register port, from the SoC -----------------------------------------------------------------
# The SoC launches reg_we, reg_addr and reg_wdata from its registers on clk_ref. Its side is not
# specified: it takes 30% of the period each way (its flop, its logic and the wire: max 960), which
# leaves a read (reg_addr in, reg_rdata out in the same cycle) 40% of the period in the logic; the
# earliest change is at the edge itself (min 0: no credit for the SoC's clock-to-q).
set soc_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 960 $soc_in
set_input_delay -clock clk_ref -min 0 $soc_in

# reg_rdata and the status bits are captured by the SoC's registers on clk_ref: 30% of the period on
# its side (max 960), and no hold time asked of the logic beyond a zero-hold capture (min 0).
set_output_delay -clock clk_ref -max 960 $soc_out
set_output_delay -clock clk_ref -min 0 $soc_out

# ---- outputs to the analog half ------------------------------------------------------------------
# band and dac: every bit is the Q of its own flop (the output registers in rtl/regs.sv; on the kit's reset flop,
# its QN through an inverter), and the port's buffer. After the clk_ref edge at the clk_ref port (its driving
# cell above, the clock tree, the flop, the inverter and the buffer included) every bit must reach its port,
# setup uncertainty included, within 400 ps (output delay 3200 - 400 = 2800), and no bit may change within
# 60 ps of the edge (min output delay -60; 70 ps with the hold uncertainty): at each corner every bit arrives
# between 70 and 380 ps after the edge, 310 ps of arrival (340 ps between the two output delays), the bound on
# their skew. The loop model and bench loop take the 400 ps as the logic's delay from a reference edge to a
# code at its port (egal.design.LOGIC_OUT_DELAY_S; a test compares the two). Measured on the routed 278-flop logic before these bounds (the budget was then 800 ps, the
# earliest 0): latest 345.5 ps at slow (dac[3]: 126 ps of clock tree, 129 ps clock-to-QN, 42 ps inverter,
# 45 ps port buffer), 168.1 ps at fast; earliest 226.0 ps at slow, 113.0 ps at fast
# (the note "Flow: band and dac bounded at their ports").
set_output_delay -clock clk_ref -max 2800 [get_ports {band[*] dac[*]}]
set_output_delay -clock clk_ref -min -60 [get_ports {band[*] dac[*]}]

# trim: the corrector's code is read through the duty detector's average over 32 reference cycles
# or more (rtl/dcc_search.sv), so the code has the whole period (output delay 0).
set_output_delay -clock clk_ref -max 0 [get_ports {trim[*]}]
set_output_delay -clock clk_ref -min 0 [get_ports {trim[*]}]

# bias_fast: the idac's fast-start switch across its reference filter's resistor, on for the sequencer's
# first state (some 2048 reference cycles) and then off for good: a level that the filter's microseconds
# read, not an edge, so it has the whole period (output delay 0) as trim.
set_output_delay -clock clk_ref -max 0 [get_ports bias_fast]
set_output_delay -clock clk_ref -min 0 [get_ports bias_fast]

# ---- reset ---------------------------------------------------------------------------------------
# rst_n is asynchronous: it clears the flops that have a reset at once (the flops without one are
# loaded before they are read), and its release is synchronised to clk_ref by two flops (rst_sync)
# for every reset flop but fb_counter's fb-domain Gray register, whose count only matters by differences.
# It is bounded, not timed: it reaches every flop it clears within one reference period, with no
# hold (removal) check.
set_input_delay -clock clk_ref 0 [get_ports rst_n]
set_max_delay 3200 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---- on-chip variation ---------------------------------------------------------------------------
# 5% on every cell and net delay, early and late (the specification's derate): the flow repairs
# against the same derated timing that flow/flow.py judges.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
