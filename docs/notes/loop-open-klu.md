# Bench loop stopped at the fast corner in its band search: timestep too small in the refbuf

**What failed.** Bench loop at the fast corner (a copy of this tree, 08:38 UTC) stopped in its fourth
open-loop point (band 10, code 128): `Timestep too small; time = 9.25539e-10, timestep = 5e-24: trouble
with node "xana.xrefbuf.n1"`. Bands 7, 11 and 9 had run, and typical and slow had run through.

**Cause.** In those points the reference input of egal_analog was held low by a voltage source on the
pin itself (`Vref ref 0 0`), unlike the closed loop, whose reference comes through 100 ohm. The same
deck ran through with the Sparse solver instead of KLU, and with KLU once the source fed the pin
through 100 ohm (scratch runs, 767 accepted points each): the stop came from the solver with the
source on the pin, not from the circuit.

**Fix.** The open-loop points hold the reference low through the closed loop's 100 ohm. Not run yet:
the fast corner with the fix, from the start (started at 08:49 UTC, unfinished when this was written).
