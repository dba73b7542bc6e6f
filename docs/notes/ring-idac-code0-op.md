# idac: operating point NaN at code 0 with ten legs off

**What failed.** With the 10-bit idac (blocks/idac.sp: base leg 3000 units, legs 512 .. 1 units,
each leg a source-side PMOS switch above its mirror device), a scratch copy of bench dco at
typical, 0 C, lost every code-0 point: dynamic gmin stepping, true gmin stepping and source
stepping failed, every node read NaN, "Timestep too small; initial timepoint: trouble with node
xidac.sr", and the point printed a frequency of 0 (counted as a stall). Codes 512 and 1023 of the
same bands, and every point at typical, 105 C, solved.

**Cause (as far as it was found).** At code 0 all ten legs are off, and each off leg leaves its
source node (between the off switch and the mirror device) with no DC path but leakage. With the
ring's nodes held at 0.20 V for the balanced start (the bench's .ic), the operating point failed;
the same one-point deck without the .ic, or the idac alone at code 0, solved. The first NaN was
not traced to a device (see also the note on the refbuf operating point, the same kind of failure).

**Fix.** A bleed resistor from each leg's source node to vdd (Rbl9 .. Rbl0, times res_scale).
One-point scratch decks of band 0010, code 0, typical, 0 C: 1 Gohm still failed (it had fixed
bands 0000 and 0001), 100 Mohm and 10 Mohm solved; with 100 Mohm all 16 bands at code 0 solved
at typical, 0 C, and then every point of bench dco at typical (0 and 105 C, single and doubled
wire loads). Through an off leg the 100 Mohm bleed passes 1.3 to 2.5 nA, 0.007 to 0.013 of the
0.2 uA LSB (the idac alone at code 0, typical, 0 C: 0.1 LSB more in all ten legs), and some 16 pA
through an on leg, whose source sits 1.6 mV below vdd. 10 Mohm was not used: it moved code 0 of
band 0010 by 0.018 %, about one code.
