# bbpd: one flop between the detector and the datapath

**What failed.** `early`, the detector's decision, went straight from the logic's port into the
filter's datapath: on the routed layout of the 282-flop logic it reached 82 flops (the integrator's
adders and clamps, the dither, the code register, the window counters, the lock detector), the
latest 1595.8 ps after a change at the port at slow, the earliest with 1303.8 ps of slack. The SDC gave the
detector half a period (max input delay 1600 ps) and the datapath the other half; the worst path,
`early` into `u_pi.integ[17]`, had 85.5 ps of slack at slow (the layout of the clean-clone CI run
of dcc7514, timed again with that run's SDC). At lock the detector sits at its tie, where its
resolution time grows without bound, and a decision that settles later than 1600 + 85.5 ps after
the reference edge reaches the flops of one update at different levels: the integrator, the dither
and the code take different decisions in the same cycle.

**The fix.**
- `rtl/egal_ctrl.sv`: a flop on clk_ref's falling edge (`early_q`, no reset) takes `early`; the
  filter and the lock detector read only its Q, at the next rising edge, so the latency stays one
  cycle (the decision made at edge k is acted on at edge k + 1). The lock detector's only change is
  the signal on its `early` port.
- `rtl/pi_filter.sv`: every register's next value (integrator, proportional path, dither error, code,
  previous decision, the window's sum and sign changes, the gear) is worked out for s = +1 and for
  s = -1 from the registers alone, and `early` only selects between the two in front of each flop;
  `egal_ctrl` does the same for the code register's next value. The selects are written as and-or,
  not `?:`: with `?:`, Yosys's resource sharing (its `share` pass) merged the two adders back into
  one with the select on its input, and the first layout had a 1.3 ns path from the capture flop into
  the integrator (-869 ps of slack against the bound below). The and-or form keeps a bit that both
  choices share known in simulation when the select is unknown, as `?:` does.
- `flow/constraint.sdc`: `early` now goes to a falling-edge flop, and its input delay states the
  detector's budget: the half period less the flop's setup (at most 40 ps in the slow Liberty's table
  of DFFLQNx1) and the setup uncertainty (20 ps), max 1540 ps. The capture flop's paths are bounded by
  `set_max_delay 800 -from [get_cells early_q*]`: the lock detector's gates fit, an adder does not. A
  first cut bounded them from the clock's falling edge (`-fall_from [get_clocks clk_ref]`), which
  also took in the clock tree's own pins (a CTS dummy load's unconnected output became an endpoint)
  and stopped the flow's final report in the GUI's worst-path picture; the bound is now from the cell.
- `egal/ctrl.py`: the model's `early` at an edge is the level at the falling edge before it
  (docstring; the benches change their inputs a quarter period after each rising edge).
  `tests/rtl/tb_replay.sv` applies each line's levels 1 ps before the falling edge and
  `tests/rtl/tb_egal_ctrl_reset.sv` changes `early` a quarter period after the rising edge, so that
  neither races the capture flop.
- Tests: `tests/rtl/tb_capture.sv` runs two copies of the logic, one of which sees `early` turn over
  200 ps after each falling edge, and requires every output equal at every edge (the RTL before the
  change fails at the first decision); `tests/test_rtl.py` synthesises as the flow does (Yosys with
  resource sharing, ABC on simple gates) and requires `early_q` to reach the filter's and the code
  register's flops through at most 12 gates (7 now; 75 before the and-or, through the integrator's
  adder); the lock detector's flops are allowed 30 (18 now).

**The capture flop's path** (bench flow of 13:16 UTC, the routed layout timed at slow with the
SDC's derate; `report_checks` from the flop, a scratch OpenROAD session reading the same SDC): the
flow maps the flop onto DFFLQx4_ASAP7_75t_R (synthesis maps DFFLQNx1; repair sizes it up). Its clock
arrives 145.8 ps after the falling edge at the port, its Q 121.8 ps later; the latest endpoint is
the lock detector's `good[1]`, 864.9 ps after the falling edge (597.3 ps after Q: its run of equal
decisions against run_max), 14.75 ps inside the 800 ps bound; the filter's latest is 571.8 ps
(`u_pi.net[2]`, 304 ps after Q), the code register's 491.8 ps. Against the half period instead of
the bound the worst endpoint has 814.8 ps of slack, so the flop has 936.5 ps from its clock edge
(its nominal clock-to-q and that slack) for its Q to settle. The path from the port to its D is
29.6 ps with 115.6 ps of slack at slow against the 1540 ps budget (77.4 ps at fast).

**Flow figures** (bench flow of 13:16 UTC against the clean-clone CI run of fdf5abe):

| | today | with the capture flop |
|---|---|---|
| setup slack, slow | 85.5 ps | 14.75 ps (the capture flop's 800 ps bound, `u_ld.good[1]`) |
| hold slack, slow | 57.9 ps | 52.4 ps (`rst_sync`) |
| setup slack, fast | 240.3 ps | 77.4 ps (`early` into the capture flop) |
| hold slack, fast | 24.8 ps | 18.75 ps (`rst_sync`) |
| routing violations | 0 | 0 |
| cells | 5,156 | 5,889 |
| design area | 566 um^2 | 630 um^2 |
| power at typical | 3.68 mW | 3.42 mW |

Every row of bench flow is met. The next values worked out twice cost the area (the filter's adders
and clamps are duplicated). The run took 1,112 CPU-s.

**Metastability at slow** (7nm_SS.pm, 0.665 V, 105 C, res and cap scale 1.2, wire scale 1; 0.25 ps
maximum step; decks `benches/bbpd_meta.sp` and `benches/dff_meta.sp`, fits and rates by
`python3 -m egal.meta`, whose fit is t_cq = t0 + tau ln(T0 / dt), T0 = 1 ps).

The detector (trip points +0.249 ps after q = 0 and +0.160 ps after q = 1). Its StrongARM regenerates
slowly at this corner: over 0.03 to 0.001 ps after q = 1 the decision's clock-to-q grows with
tau = 249 ps (t0 -403 ps at 1 ps, rms residual 11 ps; 739 ps at 0.01 ps, 1302 ps at 0.001 ps); after
q = 0, 99 ps over 1 to 0.03 ps and 168 ps on the side that keeps q over 0.01 to 0.001 ps. It does not
grow past the falling edge: there the StrongARM precharges, and the SR latch keeps what it holds then.
Near a tie both StrongARM outputs sag and the SR latch can turn over before the StrongARM has decided
(after q = 0 the output turned at about 690 ps at every distance from 0.01 ps down, and turned back
when the StrongARM decided to keep it). At every distance swept, 1 ps down to 1e-7 ps on both sides
of both trip points, the output was final (its last 50% crossing, at a rail 600 ps after the falling
edge) by 1615.6 ps after the sampling edge; closer than 1e-4 ps the decision is the SR latch's, made
at the precharge, and may go either way.

The kit's flop: RESULTS PENDING.

**Failure rates at slow.** The phase error's density at the tie in lock: the cycle model's held error
at the slow table (egal.cycle, preset mode at the code nearest 5 GHz, three seeds of 20,000 cycles,
from 1,000 cycles after the tracking gear is reached), 0.161 /ps at the slow corner's ring walk of
0.9 ps a cycle (rms error 3.11 ps), 0.354 /ps at 0.5 ps (1.18 ps).

RATES PENDING.

**What was run.** Bench flow twice (`signoff sim signoff/egal.toml flow`): at 12:29 UTC with the `?:`
selects and the bound from the clock's edge (it stopped in the final report's GUI picture; its
report showed -869 ps from the capture flop into the integrator), and at 13:16 UTC as committed
(every row met). bbpd_meta.sp once at slow (about 116 runs, 34 CPU-minutes), dff_meta.sp once at
slow; an earlier cut of bbpd_meta.sp that timed q's first crossing was stopped after one side (it
read the SR latch's early turn-over as the decision). Bench logic (0 failures, 14 cases, x_outputs 0)
and `python3 -m pytest -q tests` (448 passed). Not run: the decks at typical or fast.
