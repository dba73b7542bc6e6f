# Detailed routing of egal_ctrl, pass by pass (read by the stock flow through POST_DETAIL_ROUTE_TCL, in its
# detailed routing stage, after its detailed_route call has prepared the router and stopped before its first
# pass: -single_step_dr in DETAILED_ROUTE_ARGS, flow/config.mk). Each drt::step_dr is one pass of the router
# over the whole block, with the router's nine settings of a pass in its own order: tile size (gcells), tile
# offset (gcells), maze iterations a tile, cost of a design-rule violation, cost of a marked violation, cost
# of a fixed shape, the markers' decay, rip-up mode (1: every net of the tile; 0: only the nets of a
# violation) and whether the guides of global routing are followed.
#
# Pass 0 is the router's own first pass, and pass 1 the first that rips up only the nets of each violation
# (the router's own costs for such passes: shape cost 8, marker cost 32, 8 maze iterations a tile), both on
# tiles of 28 gcells instead of the router's 7 (16 um on this block: nine tiles instead of 144). While
# hundreds of violations stand (after pass 0; the router's log calls these passes "optimization") the router
# works on every tile that holds one, and after pass 0 every tile of 7 holds one, so such a pass pays a
# worker's set-up (its grid, its shapes and its check) on every tile of the block; fewer, larger tiles pay it
# on less area again. On the global routing of the logic without the gear-1/2 transfer (bench flow's run of
# 2026-12-21 22:44 UTC), detailed routing alone (the note "Flow: a run costs some 20 CPU-minutes, and what it
# took", section "The logic's cells and the router's tiles"): tiles of 7, pass 0 6:26 and pass 1 7:52
# CPU-min:s, 676 and 26 violations after them (the stage 927 CPU-s); tiles of 28, 5:19 and 3:57, 382 and 15
# (616 CPU-s); tiles of 3 in pass 1, more than 11 minutes for half of it.
#
# From pass 2 on the passes run on the router's tiles of 7, the tile offset stepping from 0 to -6 gcells, with
# few violations left (15 to 70 in these runs): the router then works only around them ("guides tiles",
# seconds to a minute a pass). Every seventh pass raises the costs of violations and of fixed shapes by one
# step. When a pass leaves as many violations as it found, the router's next pass with the same settings (but
# for size and offset) is its "stubborn tiles" flow, which took 2:12 to 5:40 CPU-min:s for a last violation in
# the runs of 2026-12-21 and 22. Raising the costs after such a pass instead (so that the next is the guides
# flow again) was tried on one layout that met a stubborn violation: the pass with the raised costs left it
# too, and the stubborn flow after it took as long (2:14); not taken. The passes stop when no violation is
# left, or after 64 passes in all (the router's own limit); the stage then writes its report of the violations
# left, which bench flow reads.
set shape_cost 8
set marker_cost 32
set big_tile 28
drt::step_dr $big_tile 0 3 $shape_cost 0 $shape_cost 0.95 1 true
set violations [detailed_route_num_drvs]
puts "detail_route_steps: pass 0, $violations violations"
for { set pass 1 } { $pass < 64 && $violations > 0 } { incr pass } {
  set size [expr { $pass == 1 ? $big_tile : 7 }]
  set tier [expr { ($pass - 1) / 7 }]
  set offset [expr { -(($pass - 1) % 7) }]
  drt::step_dr $size $offset 8 [expr { $shape_cost * (1 + $tier) }] $marker_cost \
    [expr { $shape_cost * (2 + $tier) }] 0.95 0 false
  set violations [detailed_route_num_drvs]
  puts "detail_route_steps: pass $pass, $violations violations"
}
drt::step_end
