# Flow: a run costs some 20 CPU-minutes, and what it took

**What failed.** Bench flow and its layout fault were out of the sign-off run: with them the clean-clone
CI used 197.2 CPU-minutes against its budget, bench flow alone some 40 (2,405 CPU-s in that CI run,
1,769 of them in detailed routing). Together they were to come back at about 25 CPU-minutes at most,
a run at 20 or less, every flow row still met.

**Where the time went (2026-12-20, this machine).** CPU is user + system of every child (flow/flow.py's
rusage); by stage from the `CPU time` line that the flow's Makefile writes at the end of each stage's log
(bench flow now logs them on standard error). One thread a tool. Every run had other helpers' simulations
beside it (load 1 to 8 on 8 cores; loads given as the 1-minute average seen during the run), which moves a
run's CPU by some 10%: figures within that are no difference. Stages grouped: synthesis (1_*), floorplan
(2_*), placement (3_*), clock tree (4_1), global routing (5_1), detailed routing (5_2), fill (5_3, 6_1) and
the final report (6_report); the two timing sessions of bench flow, some 22 s, are in the total only.

| run (UTC, load) | logic, settings | synthesis | floorplan | placement | clock tree | global routing | detailed routing | fill, final report | bench flow's CPU |
|---|---|---|---|---|---|---|---|---|---|
| 02:09 to 02:55 (2.5 to 5.5) | 422 flops, the flow of the last clean-clone CI run | 54 | 84 | 137 | 78 | 126 | 2,088 | 111 | 2,728 |
| 02:47 to 03:28 (about 5) | 278 flops (the leaner logic merged), the same flow | 48 | 61 | 144 | 63 | 120 | 1,828 | 96 | 2,415 |
| 04:14 to 04:51 (4 to 8) | + SDC bounds on band and dac, the flow's per-stage reports off | 47 | 45 | 82 | 41 | 82 | 1,732 | 95 | 2,177 |
| 04:37 to 05:09 (4 to 6) | + synthesis for area (ABC_AREA) | 25 | 47 | 79 | 33 | 225 | 1,354 | 79 | 1,892 |
| 04:58 to 05:31 (3 to 5), through signoff sim | the third row + global routing leaves half of M2 (flow/fastroute.tcl) | 45 | 43 | 95 | 39 | 65 | 1,572 | 60 | 1,961 |
| 05:10 to 05:30 (1 to 4) | the third row + ABC_AREA + M2 + setup repair on 5% of the endpoints (TNS_END_PERCENT) | 25 | 40 | 76 | 30 | 109 | 849 | 52 | 1,222 |
| 05:34 to 05:56 (2 to 4.5), signoff sim in the worktree at commit fe77e50 | the same (the flow as committed) | 20 | 31 | 64 | 23 | 92 | 984 | 80 | 1,342 |

Detailed routing's first three passes rip up and route everything (the router's own schedule, RipUpMode
ALL in its strategy table), so the router costs at least three full passes whatever the violations; a
pass cost 600 to 810 s of CPU before synthesis for area (first passes: 727 s at 422 flops, 638 s at 278),
473 s with it, 382 s with it and the M2 setting. Its passes (CPU s, in order): 422 flops 727, 808, 428,
77; 278 flops 638, 698, 369, 82; third row 607, 696, 323, 66; + ABC_AREA 473, 497, 166, 32, 155; the last
two rows 382, 349, 81, 11 and 317, 490, 131, 18 (the same work: the same violations after each pass). After the first pass 1,448 / 1,381 / 1,298 / 683 / 678 violations were left, most
of them on M2 (end-of-line keep-out 585, recheck 299, end of line 88, short 76 at 278 flops).

**Each setting, measured.**
- The flow's per-stage reports (SKIP_REPORT_METRICS = 1, and 0 for the final report that bench flow
  reads): placement's resizing 33.3 s of CPU with them and 16.2 s without, detailed placement 31.2 and
  13.3 s (those two stages run again alone on the same database, 03:56 UTC); the databases they wrote were
  the same (the SHA-1 that the flow logs for each). Some 15 to 17 s in each of the stages that write them.
- Synthesis for area (ABC_AREA = 1): the fourth row against the third. Synthesis 13 s instead of 36, the
  router 1,354 s instead of 1,732 (its first pass left 683 violations instead of 1,298), and 3,159
  combinational cells of two inputs or more instead of 3,964. The repair after global routing took 165 s
  instead of 8: the flow's own timing of the globally routed layout (estimated wires, both corners in one
  session) still missed the 20 ps margin on 40 of 48 endpoints, worst dac[8] at -13.1 ps, while the routed
  and extracted design that bench flow times had +80.5 ps. Timing checked: every flow row met.
- Setup repair on the worst endpoint and 5% of the others (TNS_END_PERCENT = 5, the flow's own advice for
  run time), at the clock tree and after global routing: the last row. The repair after global routing
  took 53 s (it ended at -40.8 ps on u_pi.integ[7] by its own estimate) and the routed design's worst
  setup slack at slow was 90.9 ps.
- Global routing's M2 (flow/fastroute.tcl, half of M2's tracks taken away instead of a quarter): on the
  same clock-tree database of the 278-flop logic (the second row's), global and detailed routing run
  again alone (04:07 to 04:35, load 4 to 4.5), the router left 1,171 violations after its first pass
  instead of 1,381 and took 1,625 s instead of 1,828 (passes 548, 657, 329, 57); in the fifth row against
  the third, 1,572 s against 1,732.
- Not taken, each on the second row's databases, detailed routing run again alone: two sites of padding
  a side in both placements instead of one (from global placement on, 03:31 to 04:07): 1,276 violations
  after the first pass, 2,067 s (six passes); signals and clock on M2 to M5 only (from global routing on,
  03:34 to 04:13): 1,233 violations, 2,228 s (six passes, four violations stubborn for two).

**Figures of the flow, for the record** (the flow's final report at typical with OpenSTA's default
activity, which the flow does not annotate: 0.1 transitions a clock period on the data inputs,
propagated; cells without fill and tap cells):

| | 422 flops, the old flow (02:09) | 278 flops, the old flow (02:47) | 278 flops, the flow as committed (05:10) |
|---|---|---|---|
| cells | 6,485 | 5,145 | 5,001 |
| design area | 776 um^2 | 624 um^2 | 544 um^2 |
| flip-flops | 422 | 278 | 278 |
| power at typical | 4.19 mW | 3.80 mW | 3.21 mW |
| worst setup slack slow / fast | 75.3 / 530.1 ps | 119.1 / 611.9 ps | 90.9 / 241.3 ps |
| worst hold slack slow / fast | 52.3 / 18.8 ps | 57.5 / 24.3 ps | 58.0 / 24.8 ps |
| violations after detailed routing | 0 | 0 | 0 |

(The third column has the SDC's bounds on band and dac: they set the worst setup slack at fast, and leave 95.3 ps at slow.)

**Left open.** The flow as committed cost 1,222 and 1,342 CPU-s (20.4 and 22.4 minutes) in two runs of the
same work, with little beside them (load 1 to 4.5); the sign-off command's own CPU for the second was
1,346 s (1,296.6 user, 49.5 system). The aim of 20 minutes a run is met only at the lower end. With every
core of a machine busy the same work has cost up to 1.6 times more (the note "CI:
197.2 CPU-minutes against 150, with every core of the machine in use"). The layout fault costs some 77
CPU-s more (the note "Flow: the layout fault, and where it stops").

## The logic's cells and the router's tiles (2026-12-21 and 22): bench flow under 1,000 CPU-s

**What failed.** Bench flow was to cost under 1,000 CPU-s a run with every flow row met. At 384398a it cost
1,967.3 CPU-s, 1,532.2 of them in detailed routing, for 7,683 cells (`signoff sim signoff/egal.toml flow
--corner typical` in this worktree, 2026-12-21 20:59 to 21:34 UTC, load 7 to 15 with the other helpers'
runs). Synthesis with the hierarchy kept put 5,435 of the logic's 7,573 cells in pi_filter, some 1,600 of
them in the bumpless transfer at the shifts of gears 1 and 2 (below); the router's cost follows the cells, and
its two passes over the whole block made most of it.

**The fix, in three parts.** (1) pi_filter without the transfer at the shifts of gears 1 and 2, and gear 0's
period mean from a 7-bit table of round(2^8 / N), with the period's reference pc0 the integrator's code
instead of the first code given (rtl/pi_filter.sv's header says what was removed and why; egal/ctrl.py the
same, bit for bit). (2) Detailed routing's first two passes on tiles of 28 gcells instead of 7
(flow/detail_route_steps.tcl). (3) The final report ends before it draws the layout's images
(flow/final_report_end.tcl). Bench flow also runs the flow on a copy of rtl/ and flow/ taken when it starts
(build/flow/src/), so that an edit of the sources during a run can no longer make its second make (the final
report) remake synthesis and every stage after it.

**Cells by module** (the stock flow's synthesis alone with the hierarchy kept, SYNTH_HIERARCHICAL=1, the
other settings of flow/config.mk, on copies of rtl/; Yosys's count of the mapped kit cells; 2026-12-21
21:20 to 22:44 UTC; egal_ctrl counts its own cells and those of the modules that synthesis flattened into it:
regs, seq, dcc_search, fb_counter):

| logic | pi_filter | egal_ctrl | lock_det | band_search | all |
|---|---|---|---|---|---|
| 384398a: the transfer, table of round(2^12 / N), pc0 the first code | 5,435 | 1,419 | 385 | 334 | 7,573 |
| no transfer | 3,838 | 1,415 | 385 | 334 | 5,972 |
| no transfer, table of round(2^8 / N), pc0 the first code (not taken: the sweep lost cases) | 3,511 | 1,415 | 385 | 334 | 5,645 |
| no transfer, table of round(2^8 / N), pc0 the integrator's code (committed) | 3,630 | 1,375 | 385 | 334 | 5,724 |

With pc0 the first code, tables of round(2^6 / N), 2^9 and 2^10 left pi_filter at 3,399, 3,607 and 3,812
cells (the last no smaller than 2^12's: ABC's mapping moves such counts by some 100 cells).

**The handover sweep** (egal.cycle.sweep: the noiseless cycle model, 704 cases a corner, cases locked). The
rows marked "bench model" are the bench's own figure (`signoff sim signoff/egal.toml model --corner C`, which
runs C and C with wire_scale 2): 384398a at 21:26 to 21:40 UTC, the committed logic at 23:26 to 23:41 UTC, the
rejected one (2^8, pc0 the first code) at 21:56 to 22:08 UTC. The others ran the same sweep on the same
tunings outside the bench: the bench's own measure_tuning on its header and netlist at each corner (the same
5 GHz codes to 0.01: 424.55, 614.18, 212.16, 429.74, 437.33, 602.35), through egal.ctrl with the variant;
that harness gave the bench's counts, at all six, for each of the three logics that the bench ran.
A sweep on tunings rebuilt from the 4-decimal frequencies that the bench prints was not good enough: it moved
single cases (671 instead of 674 at typical with wire_scale 2).

| logic | typical | typical, ws 2 | slow | slow, ws 2 | fast | fast, ws 2 |
|---|---|---|---|---|---|---|
| 384398a (bench model) | 677 | 674 | 676 | 671 | 678 | 674 |
| no transfer, table 2^12 | 677 | 674 | 677 | 671 | 678 | 674 |
| no transfer, 2^10, pc0 the first code | 677 | 673 | 677 | 671 | 678 | 674 |
| no transfer, 2^9, pc0 the first code | 676 | 673 | 677 | 671 | 678 | 674 |
| no transfer, 2^8, pc0 the first code (bench model) | 676 | 672 | 677 | 671 | 678 | 674 |
| no transfer, 2^8, pc0 the integrator's code (committed; bench model) | 677 | 674 | 677 | 671 | 678 | 674 |
| no transfer, 2^7, pc0 the integrator's code | 676 | 673 | 677 | 671 | 678 | 673 |
| no transfer, 2^6, pc0 the integrator's code | 673 | 672 | 677 | 669 | 678 | 674 |

The cases that move are the sweep's marginal ones (held 20.1 to 22.8 ps against 20, or a half-period step
that slips a cycle), so a change of the integrator's value at the shift by a fraction of a code turns single
cases either way; the table of 2^8 needs the smaller |pdev / N| of the integrator's reference. At the gear-0
shifts of the sweep (typical, slow and fast, 2,112 shifts): |pdev / N| at most 37.4 codes (99th percentile
34.4) with pc0 the integrator's code, 63.6 (57.8) with the first code; the table's error against the exact
pc0 + pdev / N at most 0.54 code (rms 0.18), against 0.09 (rms 0.013) with 2^12; the exact mean itself off the
5 GHz code by a median 1.67 codes (90th percentile 4.25) in both. Bench model at the three corners with the
committed logic: every one of its 27 rows met (typical: bandwidth 3.72 MHz, lock 12.25 us, jitter 2.34 ps;
slow 2.91 MHz, 11.27 us, 2.97 ps; fast 4.31 MHz, 11.30 us, 1.83 ps); its counted work 15.66 reference
CPU-minutes for the three, as before (the logic runs no ngspice).

**The router's tiles.** Detailed routing alone (the stage's make target on a copy of bench flow's results)
from the global routing of bench flow's run of 22:44 UTC (the committed logic, 5,933 cells), one thread, two
runs side by side at a time and other helpers' runs beside them (load 4 to 7), 2026-12-21 23:10 to 2026-12-22
00:47 UTC; CPU min:s of each pass from the router's log, the stage's CPU (user + system) from its log:

| trial | pass 0 | pass 1 | after | stage CPU s | wire, vias |
|---|---|---|---|---|---|
| the flow before (bench flow's run of 22:44) | 6:26, 676 left | 7:52, 26 | 0:44, 0 | 927.1 | 18,810 um, 49,498 |
| pass 0 with 8 maze iterations a tile (stopped after it) | 7:28, 685 | | | | |
| passes from 1 with 3 maze iterations | 7:21, 676 | 7:50, 61 | 1:01, 0 | 1,007.5 | 18,807, 49,446 |
| pass 1 on tiles of 3 (stopped: half of pass 1 in 11 minutes, 5 GB) | 7:34, 676 | | | | |
| pass 1 on tiles of 14 | 6:36, 676 | 4:44, 36 | 0:36, 0 | 743.0 | 18,790, 49,254 |
| passes 0 and 1 on tiles of 14 | 4:41, 447 | 5:17, 27 | 0:37, 0 | 675.9 | 18,692, 47,992 |
| passes 0 and 1 on tiles of 28 (committed) | 5:19, 382 | 3:57, 15 | 0:21, 2; 0:07, 0 | 616.4 | 18,597, 46,961 |
| tiles of 14, then 42 | 4:56, 447 | 4:16, 44 | 0:56, 5; 1; 1; stubborn 2:12, 0 | 776.1 | 18,681, 47,693 |
| tiles of 21, then 42 | 4:45, 468 | 4:26, 36 | 0:35, 0 | 615.5 | 18,619, 47,077 |
| tiles of 28, pass 0 with 1 maze iteration (stopped) | 3:22, 836 | 5:03, 10 | 0:24, 1; 1 | | |
| tiles of 28, then 84 (stopped) | 4:20, 382 | 4:20, 43 | 0:57, 5; 1; 1 | | |

While hundreds of violations stand the router works on every tile that holds one (its log calls these passes
"optimization"), and after pass 0 every tile of 7 holds one: such a pass pays a worker's set-up on all 144
tiles, and fewer, larger tiles pay it on less area again. The maze iterations a tile are not the cost (3
instead of 8 in pass 1: the same 7:50, more violations left). With few left (15 to 70 here) the router works
only around them ("guides tiles"). A pass that leaves as many as it found makes the router's next pass with
the same settings its "stubborn tiles" flow, minutes for one violation (2:12 to 5:40 in these runs); raising
the costs after such a pass (so that the next is the guides flow again) was tried once, on the layout of
tiles of 14 then 42: the pass with the raised costs left the violation as well, and the stubborn flow after
it took 2:14; not taken. The same work moved by up to a third with the machine's load: the committed pass 0
took 4:20 to 5:45 CPU-min:s in five runs.

**Bench flow's CPU by stage** (CPU s, user + system, from the stages' logs, grouped as in the first
section; bench flow's CPU is flow/flow.py's own rusage of every child, so it holds the two timing sessions and
the makes too):

| run (UTC, load) | logic, flow | synthesis | floorplan | placement | clock tree | global routing | detailed routing | fill | final report | bench flow's CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| 20:59 to 21:34 (7 to 15) | 384398a | 43.7 | 39.6 | 101.7 | 37.6 | 80.5 | 1,532.2 | 16.3 | 65.4 | 1,967.3 |
| 21:56 to 22:24 (about 7) | no transfer, 2^8 with pc0 the first code; the flow as before | 29.4 | 42.7 | 81.5 | 22.0 | 43.7 | 1,287.5 | 23.8 | 64.9 | 1,646.7 |
| 22:44 to 23:05 (5 to 7) | the committed logic, the flow as before | 29.0 | 36.3 | 65.3 | 22.7 | 43.8 | 927.1 | 23.9 | 52.2 | 1,247.6 |
| 00:16 to 00:33 (4 to 6, a router trial beside it) | the committed logic, tiles of 28 | 28.8 | 36.7 | 79.5 | 33.7 | 54.2 | 666.8 | 21.1 | 41.4 | 1,004.5 |
| 00:49 to 01:05 (4 to 6, bench loop beside it) | the committed logic and flow (tiles of 28, no layout images) | 25.9 | 29.0 | 73.7 | 26.0 | 73.1 | 645.9 | 15.4 | 39.2 | 971.7 |
| 01:20 to 01:36 (3 to 4, a sweep of the cycle model beside it for some 8 minutes) | the same | 24.5 | 33.5 | 85.7 | 34.6 | 74.4 | 611.2 | 15.6 | 46.3 | 974.2 |

The router's passes in those runs (CPU min:s, violations after): 384398a 9:09 815, 10:51 70, 1:20 5, 0:10 1,
0:04 1, stubborn 3:11 0; the rejected logic 6:10 565, 8:16 32, 0:44 1, 0:09 1, stubborn 5:40 0; the
committed logic with tiles of 7, 6:26 676, 7:52 26, 0:44 0; with tiles of 28, 5:45 382, 4:12 15, 0:31 2,
0:09 0; the committed flow, 5:32 382, 4:11 15, 0:21 2, 0:07 0 and again 5:14 382, 3:49 15, 0:21 2, 0:07 0
(the same layout: the routed database's SHA-1 that the stage logs, 53810052, alike, and every figure).

**Figures of the flow** (bench flow's own; the flow's final report at typical with OpenSTA's default
activity; cells without fill and tap cells):

| | 384398a (20:59) | the committed logic and flow (00:49) |
|---|---|---|
| cells | 7,683 | 5,933 |
| design area | 839 um^2 | 658 um^2 |
| power at typical | 4.20 mW | 2.49 mW |
| worst setup slack slow / fast | 94.923 / 73.330 ps | 87.939 / 77.245 ps |
| worst hold slack slow / fast | 52.798 / 18.903 ps | 57.891 / 24.821 ps |
| band and dac latest, skew at slow | 285.08, 68.462 ps | 292.06, 64.563 ps |
| violations after detailed routing | 0 | 0 |

**Checked after the change.** Bench logic (`signoff sim signoff/egal.toml logic --corner typical`, 22:44
UTC): 26 cases, 0 failures, 3 cal_fail cases, 0 unknown output bits; on a copy with
tests/faults/band_search_sense.patch applied: 12 failures and no cal_fail case (caught). Both planted faults
that touch these files apply (`git apply --check`); the pin spacing fault, made again at its lines in
flow/config.mk, on a copy (bench flow, 01:39 UTC): route_violations 34, 83.1 CPU-s (caught). Bench loop at typical (`signoff sim signoff/egal.toml loop --corner
typical`, 00:49 to 01:16 UTC, the logic compiled by `make logic`): every loop row met, held 15.056 ps peak to peak over 86 cycles, step
459.34 ps, 2 gear shifts, settle 17 cycles (the model 16), agree_settle 5.882 %, agree_rms 2.176 %, power
0.6237 mW; its counted work 23.83 reference CPU-minutes (1,642.5 CPU-s of ngspice). Bench loop at slow and
fast, and at 384398a for comparison, were not run. The whole pytest suite (`python3 -m pytest -q tests -x`,
01:06 UTC, the code as committed): 699 passed.

**Left open.** The committed flow cost 971.7 and 974.2 CPU-s in its two runs (every flow row met), under
1,000 by less than 3%, while the same work moved by up to a third with the machine's load (above): the run of
00:16 UTC with a router trial beside it cost 1,004.5 for the same layout (the layout images, some 8 s, still
drawn). On a machine with every core busy a run can go over. The erratic last passes stay: the stubborn flow on
a last violation (minutes on one thread) ran in two of the six runs of bench flow here (384398a and the
rejected logic) and in one of the trials; the committed layout meets none. Not tried: pass 0 on tiles of
21 with pass 1 on 42 in a full run (615.5 CPU-s in the trial, as 28 and 28), other seeds.

## 313 flops (2026-12-21): the router's second and third passes, and M2 in global routing

**What was costly.** In the clean-clone CI run of 89abeae (2026-12-21, 05:15 to 05:44 UTC) bench flow took
1,784.7 CPU-s, 1,391.8 of them in detailed routing, for 7,585 cells, 313 flip-flops and 827 um^2: six
passes of 7:18, 9:04, 3:01, 0:56, 0:03 and 2:11 (CPU min:s), with 1,075, 109, 69, 1, 1 and 0 violations
after them.

**Where the router's time goes.** The router works tile by tile (7 by 7 gcells of 0.57 um, 144 tiles on
this block). Its own schedule rips up every net of a tile in its first three passes (rip-up mode ALL), from
its second pass on only in tiles that hold a violation. After the first pass some 1,000 violations are left
(CI run: 459 end-of-line keep-out, 223 recheck, 65 end of line and 56 shorts on M2; 59 spacing on M3; 44
spacing on M1), mostly where the cells' pins are reached on M2, spread so that the second pass (in tiles
with a violation only) is a whole pass again, and dearer than the first (9 to 11 CPU-minutes against 7 to 8). The first
pass itself moved with nothing tried below (6:57 to 8:15 CPU min:s, the machine's load): not with the area
(a core at 50%, 18% less area, 7:24 against 7:23), not with the top routing layer (M6: 7:15 against 6:57
beside it), not with global routing's M2 or M3 settings or the placement density. It follows the nets and
pins (7,592 nets, 24,339 pins). A sampling profile of the second pass (perf at 49 Hz, 40 s of trial B's
router at 06:59) put no function above 6%: grid-graph set-up, memory allocation, the design-rule checker's
set-up and the maze search. The last passes are erratic: one stubborn violation (M1 spacing) cost a pass of
2:11 to 3:26 on its own.

**Trials.** Each run with one thread and fixed seeds on this machine, beside other workers' runs (load 4 to
7), from the CI run's own databases (its results copied into a folder of its own; the stages after the
one named run again with the stock flow's make targets), or bench flow in full (`signoff sim
signoff/egal.toml flow --corner typical`). Router CPU is the stage's user + system time from its log; runs
side by side are compared only with each other. Global routing's settings were given by a hook before
global routing (PRE_GLOBAL_ROUTE_TCL); "M2 0.8" is 80% of M2's tracks taken away there, the rest of the
platform's setup (a quarter of each layer) kept.

| run (UTC start) | settings (the flow as committed at 6ef5a4f unless said) | run from | router passes: CPU min:s, violations after | router CPU s |
|---|---|---|---|---|
| baseline, 06:41, bench flow in full | the flow as committed | synthesis | 8:08 1,075; 10:48 109; 3:44 69; 0:56 1; 0:03 1; 2:14 0 | 1,592.7 |
| A, 06:41 | M2 0.8 | global routing | 7:23 999; 9:47 90; 3:58 38; 0:44 0 | 1,344.7 |
| B, 06:41 | placement density 0.45 | placement | 8:15 1,007; 11:24 133; 3:47 82; 0:55 4; 0:03 1; 0:01 0 | 1,499.0 |
| C, 07:16 | M2 0.8, signals on M2 to M6, clock on M4 to M6 | global routing | 7:29 929; 9:25 86; 2:31 45; 0:38 0 | 1,234.7 |
| E, 07:18 | M2 0.8, core at 50% (die 43.6 um instead of 48.3) | floorplan | 7:24 1,037; 9:06 79; 2:58 57; 1:00 3; 0:02 0 | 1,262.4 |
| F, 07:19 | M2 0.8, 40% of M3 taken away | global routing | 7:46 976; 9:14 94; 2:42 26; 0:32 1; 0:00 1; 3:26 0 | 1,452.2 |
| G, 07:37 | M2 0.8, the router pass by pass (below) | detailed routing, on A's global routing | 7:08 999; 8:03 62; 0:52 1; 0:01 0 | 999.1 |
| bench flow in full, 07:44 | M2 0.8 (flow/fastroute.tcl) | synthesis | 6:57 999; 9:39 90; 2:48 38; 0:32 0 | 1,230.2 |
| C again, 07:49, beside the run above | as C | global routing | 7:15 929; 9:24 86; 2:34 45; 0:37 0 | 1,224.2 |
| bench flow in full, 07:58 | M2 0.8 and the router pass by pass (the flow as now committed) | synthesis | 7:29 999; 8:16 62; 0:51 1; 0:01 0 | 1,028.2 |

Both runs of bench flow in full with M2 0.8 laid out the same global routing as trial A (the database's
SHA-1 that the stage logs, a65b59d3). The router pass by pass (flow/detail_route_steps.tcl, through the
router's -single_step_dr and the flow's hook after detailed_route, POST_DETAIL_ROUTE_TCL): the router's own
first pass, then passes that rip up only the nets of each violation with the router's own costs for such
passes (shape cost 8, marker cost 32, 8 maze iterations a tile, the tile offset stepping from 0 to -6), until
no violation is left: it leaves out the router's second and third rip-up-all passes. From A's global
routing: 24,362 um of wire and 63,949 vias instead of 24,204 and 62,579 (+0.7%, +2.2%).

Timing (bench flow's two sessions on the routed design; for A, C and G the rest of the flow run on their
routed databases first, then the bench's own timing function): A, C, G and both full runs with M2 0.8
alike, setup at slow 84.495 ps, hold at slow 53.123, setup at fast 74.095, hold at fast 22.283, 0
violations, 7,595 cells, 828 um^2, 3.79 mW at typical; the flow before: 82.661, 53.123, 74.095, 22.283
(the CI run and the baseline alike), 7,585 cells, 827 um^2, 3.80 mW.

**Bench flow's CPU by stage** (CPU s, from the stages' logs, grouped as above):

| run | synthesis | floorplan | placement | clock tree | global routing | detailed routing | fill | final report | bench flow's CPU |
|---|---|---|---|---|---|---|---|---|---|
| CI run of 89abeae, 05:15 | 34.9 | 39.2 | 94.1 | 28.8 | 77.3 | 1,391.8 | 16.5 | 59.2 | 1,784.7 |
| baseline, 06:41 (load 3 to 7) | 37.0 | 41.4 | 70.8 | 26.8 | 60.5 | 1,592.7 | 15.5 | 56.2 | 1,944.2 |
| M2 0.8, 07:44 (load 4 to 7) | 26.5 | 29.4 | 70.8 | 24.6 | 57.5 | 1,230.2 | 18.1 | 63.8 | 1,563.2 |
| M2 0.8 and the router pass by pass, 07:58 (load 4 to 7) | 26.1 | 26.3 | 73.4 | 27.3 | 59.9 | 1,028.2 | 14.0 | 57.1 | 1,351.1 |

**Taken**: M2 0.8 in global routing (flow/fastroute.tcl) and the router pass by pass (flow/config.mk,
flow/detail_route_steps.tcl). **Not taken**: placement density 0.45 (B: its gain all in the erratic last
passes); the core at 50% and the top routing layer at M6 (E, C: no pass cheaper; C again beside the full
run, 1,224.2 CPU-s against 1,230.2); 40% of M3 (F: a stubborn violation). Synthesis with the kit's smallest cells
allowed (DONT_USE_CELLS without *xp*; synthesis alone, 07:14): 7,827 cells instead of 7,261 and 639 um^2
instead of 785, more cells and nets for the router and weaker gates on the timed paths: not routed. The final
report without its IR-drop analysis (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty; the final report alone
on the baseline's database, 07:42, and as it is, 07:43): 46.6 CPU-s against 50.9, and the analysis is the flow's check
that the power grid is connected: not taken. Not tried: a different seed (a lottery on the erratic last
passes that the next change of the logic redraws); another memory allocator for the router (allocation is
some tenth of the profile, but it would depend on a library that the CI does not install).

**Left open.** The router's first pass (some 7 to 8 CPU-minutes) and the pass after it (some 8) remain: they
follow the nets, and so the logic. The router pass by pass runs the router through its single-step mode,
which the stock flow does not use; if a later layout leaves violations after its 64 passes, the stage ends
with them and bench flow's row flow_violations reports them. A run with violations left after the passes
was not made: that the stage's report then lists them, as bench flow's reading requires, was not seen.

## Earlier (2026-12-19): a run cost some 24 to 26 CPU-minutes against an aim of 5

**What failed.** Bench flow was to cost 5 CPU-minutes or less a run (the whole CI fits 150
CPU-minutes on the 2-core machine kind, and the flow runs twice in it: once, and once under its
fault). Every run that reached the end cost four and a half to seven times that. CPU is user + system time of
every child (flow/flow.py's own rusage, and the `CPU time` line that the flow's Makefile writes at
the end of each stage's log); all runs on this machine, 2026-12-19.

| run (UTC) | what changed | CPU s | of which detailed routing | result |
|---|---|---|---|---|
| 12:27 | first run: the platform's adder map, three corners in every stage | stopped in global routing | | setup at slow missed; the repair after the clock tree spent 363 s without progress (docs/notes/flow-setup-slow.md) |
| 12:46 | adder map off | stopped in detailed routing | | global routing 213 s, 135 s of it pin access |
| 13:24 | slow and fast in every stage, typical only in the final report; the router takes global routing's access points (-no_pin_access); two threads | 2140 (wall 1249) | 1481 (wall 779) | every row met |
| 13:55 | one thread | 1875 | 1383 | every row met, the same figures |
| 14:33 | one site of padding each side of every cell | 1415 | 1028 | every row met |
| 14:33 | the same under the fault flow_default_corner | 1366 | | flow_setup_slow missed |
| 15:59 | the same as 14:33 (the script's report of units mended, docs/notes/flow-bench-script.md) | 1550 | 1159 | every row met, the same figures as at 14:33 |
| 17:58 | the same design, run beside five other flow runs to global routing (the layout-fault tries) | 2352 | 1744 | every row met, the same figures as at 14:33 |

**Why.** The detailed router is three quarters of a run. In the 14:33 run it made three long passes
over the block's ~6,500 nets (iteration 0: 365 s, 1448 violations; iteration 1: 382 s, 1343;
iteration 2: 214 s, 115) and two short ones (38 s to 1 violation, 2 s to none). Scratch runs of the
router alone (one thread, on the designs of the 12:46 to 13:55 runs, 13:04 to 14:30 UTC) found no
setting that changes a pass by more than some 15%:

| router run | iteration 0, CPU | violations after it |
|---|---|---|
| as in the flow | 409 to 505 s | 1601 to 1657 |
| M2 given half its tracks in global routing (layer adjustment 0.5) | 355 s | 1300 |
| signals on M2 to M5 only | 363 s | 1390 |
| core at 30% and placement density 0.40 | 412 s | 1197 |
| power grid without the M2 follow-pin rails (V1 shapes 186,930 to 12,602) | about 12% less than as in the flow, by its progress lines | not read (stopped) |

None was taken: the gain is small, and each of the last three changes the block's layout for it.

**What was done.** Pin access runs once (global routing stores the access points and the router
takes them: -no_pin_access), and with a site of padding on each side of every cell it takes 22 s
instead of 108 s; one thread a tool (a second thread cost 14% more CPU in total); slow and fast in
every stage and typical only in the final report (a third corner cost some 4 s of Liberty reading a
stage, about 15 stages). The rest of the 14:33 run: synthesis 32 s, floorplan 55 s, placement 87 s,
clock tree 44 s, global routing 82 s, fill cells and the final report 54 s, the two timing sessions
about 30 s.

**Left open.** A clean run is some 24 to 26 CPU-minutes and as much wall time at one thread (the
same design took 1028 s and 1159 s in the router in two runs), and more beside other heavy runs:
2352 CPU-s at 17:58, its first router pass 630 s of CPU against 365 s at 14:33, for the same work. The router's cost follows the number
of nets and pins, which the RTL sets (422 flip-flops, all of them the kit's only flop with an
asynchronous reset, DFFASRHQNx1, which has a set as well and so takes a tie cell on the input it
does not use; some 5,500 cells from synthesis); the flow's settings above were the ones that moved
it. The fault flow_default_corner ran the whole flow again (1366 CPU-s) and took the CI to 149 to
152 CPU-minutes with the 102.8 of the last clean-clone run; it was replaced by flow_no_tracks,
which stops in global routing: 505 CPU-s on the patched copy (docs/notes/flow-layout-fault.md), so
that the flow and its fault add some 32 to 34 CPU-minutes.
