# The behavioural closure deck is retired

**What failed.** benches/closure.py (`make closure`), a design aid that closed the loop with
behavioural stand-ins and swapped one transistor block in at a time, drove the first-cut logic:
gains and presets by plusarg, a 13-bit output vector and an 8-bit DAC. With the complete logic
(presets written through the register port while the wrapper holds reset, a 25-bit output vector,
the 10-bit DAC) and the idac's filtered gate (which a uic start must set, docs/notes/idac-noise.md)
it no longer ran.

**Why it was not mended.** What it gave while the loop was first closed now comes from two
places that are kept up: the phase-domain cycle model (egal/cycle.py, with the logic's bit-exact
model egal/ctrl.py), which runs the same logic around the measured tuning in seconds, and bench
loop (egal/loopdeck.py), the whole loop on transistors. A third deck with ideal stand-ins would be
one more copy of the deck writer to keep in step.

**The fix.** The script and its make target are removed; the notes on its swaps
(closure-div-placement.md, closure-osc-driver.md) stay as the record of what was learned.
