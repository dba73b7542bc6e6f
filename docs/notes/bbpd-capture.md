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
  one with the select on its input, and the first layout had a path of some 1.3 ns from the capture
  flop's clock into the integrator (-869 ps of slack in the flow's own final report against that first
  cut's bound of 600 ps). The and-or form keeps a bit that both
  choices share known in simulation when the select is unknown, as `?:` does.
- `flow/constraint.sdc`: `early` now goes to a falling-edge flop, and its input delay states the
  detector's budget: the half period less the flop's setup (at most 40 ps in the slow Liberty's table
  of DFFLQNx1) and the setup uncertainty (20 ps), max 1540 ps. The capture flop's paths are bounded by
  `set_max_delay 800 -from [get_cells early_q*]`: the lock detector's gates fit, an adder does not. A
  first cut bounded them from the clock's falling edge (`-fall_from [get_clocks clk_ref]`, 600 ps), which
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

| | today | with the capture flop | merged, lock detector's compare split |
|---|---|---|---|
| setup slack, slow | 85.5 ps | 14.75 ps (the capture flop's 800 ps bound, `u_ld.good[1]`) | 90.23 ps (`dac[7]`; the bound: 216.7 ps) |
| hold slack, slow | 57.9 ps | 52.4 ps (`rst_sync`) | 57.9 ps |
| setup slack, fast | 240.3 ps | 77.4 ps (`early` into the capture flop) | 75.7 ps |
| hold slack, fast | 24.8 ps | 18.75 ps (`rst_sync`) | 24.8 ps |
| routing violations | 0 | 0 | 0 |
| cells | 5,156 | 5,889 | 5,776 |
| design area | 566 um^2 | 630 um^2 | 620 um^2 |
| power at typical | 3.68 mW | 3.42 mW | 3.18 mW |

Every row of bench flow is met. The next values worked out twice cost the area (the filter's adders
and clamps are duplicated). The run took 1,112 CPU-s.

The last column: the capture flop merged with the lock detector's slip test and the band search's
retry. On that logic the first flow run (14:00 UTC) met every row but with 2.75 ps of setup slack at
slow, on the capture flop's bound: early_q, an XNOR with the previous decision, the run's increment and
its compare with run_max, then the new event logic into the good-window count (`u_ld.good[2]`). The
lock detector now works out the run's next length and its compare for both outcomes and early_q
selects (rtl/lock_det.sv); the second run (bench flow, 14:02 to 14:19 UTC, 1,021 CPU-s) gives the last
column, and a scratch OpenROAD session on its routed layout with the SDC (derate included) puts the
capture flop's latest endpoint, `u_ld.good[2]`, 658.6 ps after the falling edge at the port, 518 ps
after the flop's clock pin (Q at 143.8 ps), 216.7 ps inside the 800 ps bound: against the half period
the flop keeps some 1.0 ns beyond its clock-to-q to resolve.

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

The last 50% crossing of the output after the sampling edge (ps; - : it never moved), with the
decision it ended in, against the distance from the trip point (the flop's column: its Q; it took 1 at
every distance, and with D later it never moved):

| dt (ps) | after q = 0, q turns | after q = 0, q kept | after q = 1, q turns | after q = 1, q kept | flop, D earlier |
|---|---|---|---|---|---|
| 1 | 267.3 (1) | - (0) | 117.2 (0) | - (1) | 138.6 (1) |
| 0.3 | 412.4 (1) | - (0) | 174.4 (0) | - (1) | 155.1 (1) |
| 0.1 | 525.5 (1) | - (0) | 271.7 (0) | - (1) | 173.1 (1) |
| 0.03 | 612.4 (1) | - (0) | 464.3 (0) | - (1) | 194.1 (1) |
| 0.01 | 658.7 (1) | 1098.8 (0) | 738.7 (0) | - (1) | 214.6 (1) |
| 0.003 | 681.7 (1) | 1338.0 (0) | 1059.1 (0) | - (1) | 234.7 (1) |
| 0.001 | 689.4 (1) | 1483.7 (0) | 1302.2 (0) | - (1) | 254.8 (1) |
| 0.0003 | 692.2 (1) | 1559.8 (0) | 1476.2 (0) | - (1) | 277.2 (1) |
| 0.0001 | 1614.7 (0) | 1586.0 (0) | 1552.7 (0) | - (1) | 298.4 (1) |
| 3e-05 | 1604.4 (0) | 1595.8 (0) | 1585.0 (0) | 1615.6 (0) | 324.0 (1) |
| 1e-05 | 1601.4 (0) | 1598.6 (0) | 1594.9 (0) | 1605.1 (0) | 358.4 (1) |
| 3e-06 | 1600.4 (0) | 1599.6 (0) | 1598.4 (0) | 1601.5 (0) | 358.4 (1) |
| 1e-06 | 1600.2 (0) | 1599.8 (0) | 1599.4 (0) | 1600.5 (0) | 358.4 (1) |
| 3e-07 | 1600.0 (0) | 1599.8 (0) | 1599.9 (0) | 1600.5 (0) | 358.4 (1) |
| 1e-07 | 1600.0 (0) | 1599.8 (0) | 1599.9 (0) | 1600.5 (0) | 358.4 (1) |
| 3e-08 |  |  |  |  | 358.4 (1) |
| 1e-08 |  |  |  |  | 358.4 (1) |

The kit's flop, DFFLQx4_ASAP7_75t_R, from the kit's transistor netlist with the changes that
benches/bbpd_check.sp's header names (CLK and D through 100 ohm with 20 ps edges, Q into a kit BUFx2
and 2 fF): trip point +9.30 ps (D's 50% point after CLK's falling 50% point); D earlier by dt, Q settles
at 138.6 ps at 1 ps, 254.8 ps at 0.001 ps, 324.0 ps at 3e-5 ps: tau = 17.8 ps, t0 = 133.6 ps at 1 ps
(10 points, 1 to 3e-5 ps, rms residual 2.6 ps). Below 1e-5 ps the simulation no longer tells the points
apart (358.4 ps at every distance from 1e-5 to 1e-8 ps). With D later, Q never moved, at any distance
down to 1e-8 ps; the window counts the measured side twice.

**Failure rates at slow.** The phase error's density at the tie in lock: the cycle model's held error
at the slow table (egal.cycle, preset mode at the code nearest 5 GHz, three seeds of 20,000 cycles,
from 1,000 cycles after the tracking gear is reached), 0.161 /ps at the slow corner's ring walk of
0.9 ps a cycle (rms error 3.11 ps), 0.354 /ps at 0.5 ps (1.18 ps).

- Without the capture flop (today): the datapath needs `early` final 1685.5 ps after the reference edge
  (the half period and the 85.5 ps of its worst path). Every swept point of the detector was final by
  1615.6 ps, so only the distances the simulation could not resolve (its floor: 3e-7 to 1e-6 ps from
  each trip point, 1.3e-18 s in all, each history weighted 1/2) can still move after that. That bounds
  the rate, it does not measure it: below 65 failures a second (MTBF above 15 ms) at 0.9 ps, below 144
  at 0.5 ps. The detector's own regeneration would give far more if it ran on past the falling edge
  (tau 249 ps leaves 2e-4 ps unresolved at 1685.5 ps, some 10^4 failures a second): it does not, because
  the precharge ends it and the SR latch decides within about 16 ps. What remains unmeasured is the SR
  latch's own regeneration at the precharge, inside that floor.
- With it: the flop samples the detector 1699.9 ps after the reference edge (its clock 120.3 ps after the
  falling edge at the earliest, D 29.6 ps after the port, its trip point 9.3 ps after its clock), later
  than every swept settling, and must settle within 936.5 ps of its clock. A failure needs the detector
  still moving at the sampling instant (the same bound) and the flop then unresolved for 936.5 ps, whose
  window is 5.7e-32 s (5.7e-20 of T0 = 1 ps, the scale of its input's distance from the trip point): below
  3.7e-18 failures a second (MTBF above 2.7e17 s, 8.5e9 years) at 0.9 ps, below 8.3e-18 (above 3.8e9
  years) at 0.5 ps. A looser figure that needs no bound on the detector, its output taken to cross the
  flop's trip point with the phase error's own density (as if the detector passed its input straight
  on), is f p0 w = 2.9e-12 failures a second (MTBF 3.5e11 s, some 11,000 years) at 0.9 ps: 936.5 ps is 45
  of the flop's time constants.

The numbers come from `python3 -m egal.meta bbpd_slow.log dff_slow.log --direct-ps 1685.5 --sample-ps
1699.9 --ff-ps 936.5 --fit 1:flip=0.03:0.001 0:flip=1:0.03 0:hold=0.01:0.001` on the decks' logs.

**Bench loop** (`signoff sim signoff/egal.toml loop --corner typical`, 13:40 to 14:06 UTC, the logic
with the capture flop in d_cosim): phase_pp_ps 14.843, step_ps 157.91, hold_cycles 92, gear_shifts 3,
agree_settle_pct 6.522, agree_rms_pct 3.459, power_mw 0.5643, every row met: the same figures as before
the change (14.84, 157.91, 92, 3, 6.5, 3.5, 0.564). The decisions are at a rail long before the falling
edge in that run, so the flop takes the same decisions a cycle after they are made, as the logic read
them before.

**What was run.** Bench flow twice (`signoff sim signoff/egal.toml flow`): at 12:29 UTC with the `?:`
selects and the bound from the clock's edge (it stopped in the final report's GUI picture; its
report showed -869 ps from the capture flop into the integrator), and at 13:16 UTC as committed
(every row met). bbpd_meta.sp once at slow (124 runs, 34 CPU-minutes), dff_meta.sp once at slow (70 runs,
some 20 CPU-minutes); an earlier cut of bbpd_meta.sp that timed q's first crossing was stopped after one side (it
read the SR latch's early turn-over as the decision). Bench logic (0 failures, 14 cases, x_outputs 0)
and `python3 -m pytest -q tests` (449 passed, after the last change). Bench loop once at typical
(above). Not run: the metastability decks at typical or fast, and a deck for the detector's SR latch
alone, which would turn today's bound into a rate.
