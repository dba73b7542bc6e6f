# egal_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME), ASAP7.
# flow/flow.py runs it: make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow, from
# synthesis to detailed routing and the flow's final report; nothing is written in the source tree.
# flow/flow.py runs the copy of this file that it takes, with rtl/ and the rest of flow/, in
# build/flow/src/ when it starts: the paths below then name the copy's files, so that an edit of the
# sources during a run neither reaches it nor makes the flow remake a stage.

# the folder of this file (flow/, or the copy's), so that the project may sit anywhere
FLOW_SRC := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
EGAL_ROOT := $(abspath $(FLOW_SRC)/..)

export DESIGN_NAME     = egal_ctrl
export PLATFORM        = asap7

# the logic's SystemVerilog, read by the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES   = $(sort $(wildcard $(EGAL_ROOT)/rtl/*.sv))
export SDC_FILE        = $(FLOW_SRC)/constraint.sdc

# Corners. The platform's default corner is the fast one: synthesis maps on the slow (WC) Liberty.
# Placement, clock tree and routing repair both extremes, slow (SS, 0.63 V, 100 C) and fast
# (FF, 0.77 V, 0 C), each with the kit's own Liberty (the views' nominal conditions: both lie
# beyond the specification's 0.665 V and 0.735 V in supply; the slow view is at 100 C, not 105 C).
# flow/flow.py runs the flow's final report with CORNERS = slow fast typical, so that its power
# report covers typical (TT, 0.70 V, 25 C) too; a third corner in every stage would cost some
# 4 s of Liberty reading in each of them.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)

# Synthesis maps for area (ABC's area script), not speed. On the 278-flop logic (bench flow runs of
# 2026-12-20 at 04:14 and 04:37 UTC, the other settings as here but global routing's and repair's below;
# the note "Flow: a run costs some 20 CPU-minutes, and what it took", its settings measured): 3,159
# combinational cells of two inputs or more instead of 3,964, the detailed router's CPU 1,354 s instead
# of 1,732, and the routed design still met setup at slow (worst slack 80.5 ps). The flow as committed
# (that note's figures of the flow, run of 05:10 UTC; the clean-clone CI run of c5ac363 on 2026-12-20
# gave the same): 5,001 cells, 544 um^2 of design area, 3.21 mW at typical, worst setup slack at slow
# 90.9 ps; on the 282-flop logic (the clean-clone CI run of fdf5abe, 2026-12-20): 5,156 cells,
# 566 um^2, 3.68 mW, 85.5 ps.
export ABC_AREA = 1

# Adders: the platform maps every adder onto the kit's full-adder cells (ADDER_MAP_FILE), a ripple
# carry. The filter's two 26-bit sums and clamps in series then made a path of some 90 cells,
# 3.34 ns at the slow corner after placement against 3.2 ns. Without the map, Yosys's own carry
# look-ahead and ABC's mapping gave 2.08 ns at synthesis, for 19% more cell area (696 um^2 against
# 585).
export ADDER_MAP_FILE =

# Setup repair in three stages, the floorplan (its repair of the synthesised netlist: sizing, swaps and
# buffer removal), the clock tree and global routing, works on the worst path and 5% of the others
# that miss the 20 ps margin (TNS_END_PERCENT, which the flow's one repair command takes in all three;
# the flow's default is all of them). Those stages time the design without its routed wires (the
# floorplan with none, the other two with estimated ones), and the estimate at slow was pessimistic
# beside the routed, extracted timing that bench flow judges: after global routing the repair ended at
# a worst slack of -13.1 ps (its own report, dac[8]) on a layout whose routed worst setup slack at slow
# was +80.5 ps. Repairing them all took 165 s of CPU after global routing (with ABC_AREA); with 5% (and
# global routing's M2 setting below), 53 s, and the routed design's worst setup slack at slow was 90.9 ps.
export TNS_END_PERCENT = 5

# Hold is repaired to 20 ps above zero (ps, the platform's unit): a margin against the routed
# parasitics, which the repair before routing only estimates.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Floorplan: 313 flip-flops and some 5,900 cells of the kit's 7.5-track library (ties and buffers included;
# 7,700 with the gear-1/2 transfer, 5,000 at 278 flops on 2026-12-20). A core at 40% utilisation, square,
# leaves the router room on M2 to M7. Tried and not taken on the 313-flop logic (the note "Flow: a run costs
# some 20 CPU-minutes, and what it took", section of 2026-12-21): a core at 50% (die 43.6 um instead of 48.3)
# cost the router as much a pass (7:24 CPU-min:s for its first, against 7:23 on the larger die: a pass follows
# the nets, not the area); placement density 0.45 instead of 0.60, 1,499 CPU-s in the router against 1,593
# beside it, the gain all in its last passes.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One site of padding on each side of every cell, in global and detailed placement: with cells
# abutting, pin access in global routing took 108 s of CPU; padded, 21 s (the router itself took
# about as long either way).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The SDC's port budgets count from the clock's edge at the ports (the analog half and the
# register port are timed to clk_ref at the logic's boundary, not to the registers' clock), so it
# does not change when the tree is built: the SDC need not be read again after clock tree
# synthesis, and the flow's own timing repair after the tree (SKIP_CTS_REPAIR_TIMING = 0) stands.

# Global routing: the platform's setup with 80% of M2's tracks taken away (flow/fastroute.tcl), not a
# quarter, so that global routing leaves M2 to pin access, where the router meets most of its violations
# (M2's demand in global routing 7,874 instead of 16,325 with half taken away, the rest on M4). On the same
# clock-tree database of the 313-flop logic (the clean-clone CI run's, 2026-12-21, run side by side with the
# flow as it was), the router's schedule left 999 violations after its first pass instead of 1,075, 90
# after its second instead of 109, and none after its fourth instead of its sixth (a stubborn one had cost
# a pass of 2:14 CPU-min:s alone): 1,345 CPU-s instead of 1,593, and every routed slack the same or better
# (setup at slow 84.5 ps instead of 82.7). Half of M2 (2026-12-20, 278 flops) had given 1,171 violations
# after the first pass instead of 1,381 with a quarter, 1,625 s instead of 1,828. Tried and not taken on the
# 313-flop logic, each with 80% of M2: 40% of M3 taken away as well (1,452 s: a stubborn violation again),
# signals on M2 to M6 and the clock on M4 to M6 (1,224 CPU-s in the router against 1,230 beside it);
# on the 278-flop logic: two sites of padding a side instead of one (2,067 s), signals and clock on M2 to M5
# only (2,228 s: six passes, the last violations stubborn).
export FASTROUTE_TCL = $(FLOW_SRC)/fastroute.tcl

# Detailed routing takes the access points that global routing's pin_access stored in the design
# (-no_pin_access): the router's own pin access repeated the same work (133 s of CPU with the
# cells abutting). Fixed seed. The router is prepared and then stopped before its first pass
# (-single_step_dr), and flow/detail_route_steps.tcl (the flow's hook after detailed_route) makes its
# passes: the router's own first pass, then passes that rip up only the nets of each violation, until none
# is left. The router's own schedule rips up every net of every tile that holds a violation in its second
# and third passes too, and after its first pass on this block every tile holds one: from the same global
# routing (313 flops, 2026-12-21), 999 CPU-s in the router instead of 1,345 (passes of 7:08, 8:03, 0:52 and
# 0:01 CPU-min:s, 999, 62, 1 and 0 violations after them, against 7:23, 9:47, 3:58 and 0:44, and 999, 90,
# 38 and 0), 0.7% more wire and 2.2% more vias, every routed slack the same to the fs. The stock stage's
# antenna repair, which runs right after detailed_route, then finds no route to repair (the platform has no
# diode cell to repair with in any case); its check of the routed design (drt_antennas.log) and its check
# that every net is routed run after the hook, as before. The hook's first two passes run on tiles of 28
# gcells instead of the router's 7: on the logic without the gear-1/2 transfer (2026-12-21), 616 CPU-s in the
# stage instead of 927 from the same global routing (flow/detail_route_steps.tcl says why).
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed 1 -verbose 1 -single_step_dr
export POST_DETAIL_ROUTE_TCL = $(FLOW_SRC)/detail_route_steps.tcl

# The flow's reports of timing, power and area at the end of every stage (report_metrics) are not
# written: bench flow reads none of them. They took some 17 s of CPU in each stage that writes them
# (placement's resizing, 33 s with them, 16 s without; detailed placement, 31 s and 13 s; the
# databases the same, byte for byte). flow/flow.py turns them on again for the final report, whose
# power, area and cell counts it reads (SKIP_REPORT_METRICS=0 on its make command line).
export SKIP_REPORT_METRICS = 1

# The final report ends after its reports, before the stock script draws the layout's images through the
# GUI, which bench flow does not read (flow/final_report_end.tcl: 8 CPU-s of some 55 in the stage).
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/final_report_end.tcl

# One thread for every tool. With two, the detailed router took 1,481 s of CPU (user and system)
# for 779 s of wall time: the second thread costs CPU that the project's budget counts.
export NUM_CORES = 1
