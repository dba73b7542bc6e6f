* idac: the EGAL oscillator's current DAC, a PMOS mirror biased from a resistor reference, 10 code bits.
*
* Topology:
*   - reference: vdd -> Nswr (PMOS switch, always on: gate at vss) -> Nmr (diode-connected PMOS) -> node
*     pbias -> Rref -> vss. The resistor (times res_scale) sets the reference current
*     Iref = (vdd - Vsg(Nmr) - Vds(Nswr)) / Rref. Nswr copies the drop of the legs' switches, so the
*     mirror's source voltage is the same in the reference and in every leg.
*   - reference filter: the mirror gates (node pg) take pbias through Rf, and Cf holds pg to vdd (the
*     mirror's source side, so that Vsg, not pg, is what Cf holds): a first-order low-pass between the
*     reference and every leg, so that the reference branch's noise, which the mirror multiplies by
*     its ratio, does not reach iout at the offsets where the ring's phase noise counts.
*   - legs: each is a series PMOS switch at vdd (Nsw*) and a mirror PMOS (Nmo*) with its gate on pg,
*     drains joined on iout. Unit cell = one fin of switch and one fin of mirror; leg k (code bit k)
*     has 2^k unit cells (1, 2, 4 ... 512 fins), so every switch carries the same current per fin and
*     drops the same voltage: the legs stay binary weighted and the current is monotonic in the code
*     (one mirror, no second branch: no segment boundary whose ratio could break monotonicity).
*   - a base leg of 3000 units, always on (switch gate at vss), that carries most of the ring's current,
*     so that code 0 keeps the ring running and one code is a small fraction of the total.
*   - one CMOS inverter per code bit (Ninp*/Ninn*, from vdd) gives the switch gate: code bit 1 -> gate
*     low -> leg on. Code bits are CMOS levels.
*   iout sources current into the dco's itune: a larger code gives more current and a higher frequency.
*
* Ports: code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bias_fast iout vdd vss. bias_fast is
*   one port more than the page of blocks and ports lists for the idac (its list ends code0 iout vdd vss):
*   the fast-start control from the logic (egal_ctrl's output bias_fast through the logic's kit BUFx2, as
*   every logic output), high while the logic is in reset and in the sequencer's first state (BIAS), low
*   after it and in every deck of the running loop.
*
* Sizes and reasons:
*   - The frequency step: the ring's frequency goes about as I^0.5 to I^0.62 (bench dco, typical, 0 C:
*     band 0000 runs 6.80 to 8.08 GHz from code 0 to 1023; scratch step deck, typical, 25 C, band 0100,
*     codes 280 and 344: 1.20 % more frequency for 1.94 % more current), so one unit over N units on
*     moves the frequency by about 0.62 / N. With 3000 base units and 0 to 1023 code units, N runs
*     from 3000 to 4023: about 0.021 % to 0.015 % a code, 1.0 to 0.8 MHz at 5 GHz (bench model in
*     the clean-clone CI run of commit 7b0fbd9, with the filter of 100k and 300 pF: 5 GHz at code 428 of band 0100 at
*     typical, 25 C, 0.90 MHz a code, 0.018 %; 0.82 to 0.89 MHz at slow and fast; the scratch runs
*     below at code 399 came before the filter, which slowed the ring 2 to 5 %; the specification's
*     jitter budget asks for about 1 MHz or less). The code's span is then 1.34 : 1
*     in current and 1.16 to 1.22 : 1 in frequency within a band (bench dco, every corner); the bands
*     (dco_band) are spaced for that span.
*   - Unit: 1 fin, mirror l = 60n (three times the minimum: better matching and output resistance
*     than 20n). A fraction of a fin is not possible, so the fine LSB comes from a low current per fin:
*     the reference sets 0.2 uA a fin (128 fins, about 25.5 uA, Rref 15.6k at typical), which puts the
*     mirror near weak inversion (gm/Id = 27 /V at typical, 25 C). That keeps Vsg low (pbias 0.40 V
*     at typical, 0.70 V supply), so the mirror stays saturated with vtop up to 0.43 V under the
*     0.665 V supply of the slow corner. Longer mirror devices would give the same unit current at a
*     higher Vsg and less headroom; a second, scaled mirror for the low bits would add a ratio between
*     two mirrors, whose error shows as a step at its boundary.
*   - Reference 128 units and Rref = 15.6k (times res_scale): Iref about 25.5 uA at typical, 25 C, so a
*     unit is about 0.199 uA: 597 uA at code 0, 801 uA at code 1023 into 0.40 V (DC, scratch run).
*     The mirror ratio is 27 : 1 at mid code. Without the filter below, the reference's noise,
*     mirrored 27 times, was 96 % of the output's noise (.noise, typical, 25 C, code 399, iout at
*     0.39 V: 4.5e-21 A^2/Hz at 1 MHz; Nmr 77 %, Rref 14 %, Nswr 6 %), which put the DAC's
*     free-running phase noise at -73.2 dBc/Hz at 1 MHz, 10 dB above the ring's own -83.3
*     (estimates from .noise and the ISF).
*   - Reference filter Rf = 35k (times res_scale), Cf = 190 pF (times cap_scale) to vdd, chosen for the
*     start-up from the supply's rise (below; docs/notes/idac-fast-start.md holds the trade and its runs)
*     at the least noise that it allows: corner 1 / (2 pi (Rf + 1.3k) Cf) = 23 kHz at typical (1.3k:
*     the diode's 1/gm with Rref), so at 1 MHz the reference's noise is 33 dB down. The resistor's own
*     noise, 4kT Rf shaped by the same low-pass, reaches pg as about 4kT / (Rf (2 pi f Cf)^2) above the
*     corner and iout times the mirror's gm squared (about 18 mS at code 399, typical, from gm/Id): it
*     falls as 1 / (Rf Cf^2), so Cf buys it down more than Rf. Rf Cf^2 = 1.26e-15 (9e-15 with the
*     100k and 300 pF before the fast start, whose start-up took some 200 us) puts it at some 1e-22
*     A^2/Hz at 1 MHz at typical (hand estimate from the 1.4e-23 of the filter before, times 7.1).
*     The DAC's output noise (.noise at the corner's 5 GHz code into the ring's itune voltage,
*     egal.dacnoise, scratch runs of the note), A^2/Hz at 100 kHz / 1 MHz / 10 MHz, against Rf 100k,
*     Cf 300 pF: typical (code 399) 9.2e-21 / 2.65e-22 / 1.69e-22 against 1.6e-21 / 1.84e-22 /
*     1.68e-22; slow (195) 2.9e-21 / 1.67e-22 / 1.38e-22 against 5.6e-22 / 1.43e-22 / 1.37e-22; fast
*     (419) 3.1e-20 / 5.67e-22 / 2.27e-22 against 5.2e-21 / 2.74e-22 / 2.24e-22. At 10 MHz the legs'
*     own noise is the whole (within 1.3 %); at 1 MHz the resistor's adds 17 % at slow, the corner of
*     the jitter row, 44 % at typical and 107 % at fast (Rf and Cf 0.8 times, gm highest); below some
*     100 kHz the resistor's noise is 5 to 6 times the filter's before, where the loop, whose bandwidth
*     the specification puts at 1.5 MHz or more, suppresses it.
*     Without the filter the reference's noise, mirrored 27 times, was 96 % of the output's noise
*     (4.5e-21 A^2/Hz at 1 MHz, typical; Nmr 77 %, Rref 14 %, Nswr 6 %). With it the output's own legs
*     set most of the DAC's noise at and above 1 MHz (the base leg's mirror Nmob, its switch, the code
*     legs that are on); that floor is the legs' shot noise in weak inversion (Nmob gives 0.73 x 2qI):
*     no filter lowers it, only a lower gm/Id, which needs more headroom than the 0.665 V supply
*     leaves above the ring's vtop.
*     Cf, 190 pF, is the large item: a thin-oxide MOS capacitor at about 10 fF/um^2 (a figure for
*     sizing: the kit's capacitors are ideal) takes some 19 000 um^2, a square of about 138 um (the
*     300 pF before took 30 000 um^2). Rf, 35k, is some 35 squares of a high-resistance poly at about
*     1 kohm a square (a figure for sizing as well).
*     Gate leakage of the 3 000+ mirror fins (some 18 um^2 of gate) through Rf lifts pg above pbias by
*     some 15 uV at typical and 30 uV at slow, 105 C (0.35 times the 42 and 85 uV measured with 100k):
*     the current falls by some 0.04 % to 0.06 %, 1.3 LSB at typical (bench bias_start: the current
*     with Rf shorted against the final one).
*     The ring's ripple on itune does not reach the gates: without the filter it pulled pbias 0.65 mV
*     down on average while the ring ran (about 1.8 % more current than at DC at gm/Id 27, typical).
*   - Start-up and the fast-start switch (docs/notes/idac-fast-start.md holds the runs): at power-up Cf
*     is empty, pg starts with the supply and every mirror is off. Through Rf alone pg would come down
*     with (Rf + 1.3k) Cf (30 us with 100k and 300 pF: some 200 us to 1 % at typical), so the logic
*     shorts Rf while it starts: Nsf, a PMOS switch from pg to pbias, its gate fsn from the inverter
*     Ninpf/Ninnf on bias_fast (bias_fast high -> fsn low -> Rf shorted), high in the logic's reset and
*     its first sequencer state BIAS (2048 reference cycles at the register's default, 6.55 us). Two
*     phases set the start-up (bench bias_start):
*       1. Rf shorted: pg comes down through Rref until the diode takes over (Rref Cf = 3.0 us at
*          typical), then settles against Rref || 1/gm. Cf sets this phase: with 2048 cycles of BIAS
*          (the switch opening 7.56 us after the start of a 1 us supply ramp) it is done at slow, the
*          slowest corner, only with Cf up to 200 to 210 pF (200 pF: 0.2 LSB short when the switch
*          opens, 210 pF: 1.5, 250 pF: 14); with 1024 cycles (4.28 us) 200 pF was 228 LSB short there.
*       2. The switch open: pg - pbias builds the gates' leakage drop across Rf, and the current falls
*          by it (some 0.036 LSB a kohm at typical, 0.025 at fast) with (Rf + 1/gm) Cf, and the residue
*          of phase 1 with it. Rf sets this phase: 50k gave 12.9 us to 1 LSB at typical with 200 pF.
*     With Rf 35k and Cf 190 pF the current is within one LSB of its final value for good 8.4 / 7.0 /
*     3.3 us after the start of the supply's ramp at typical / slow / fast (bench bias_start; the
*     note), and Cf 5 % either way at slow gives 8.8 (180 pF) and 7.3 us (200 pF). Lock from the
*     supply's rise is that or the end of BIAS, whichever is later, plus the loop's lock after BIAS.
*     Nsf: PMOS and not NMOS: its Vsg when on is pg's own voltage (0.40 to 0.42 V, gate at vss) at
*     every supply, where an NMOS would have vdd - pg, 0.25 V at slow. rvt, l = 20n, 32 fins: on, its
*     resistance (some 0.7 kohm, an estimate from its size at that Vsg) is below the 1.3 kohm of
*     Rref || 1/gm that sets phase 1's settling, so a wider switch would gain little and couple more
*     charge; off (gate at vdd), its channel and gate leak picoamperes beside the mirrors' gates. Its
*     turn-off kick (channel and overlap charge onto Cf): measured in bench bias_start as the change
*     across the switch's edge, a fraction of an LSB (the note). Inverter: rvt, l = 20n, 2 + 2 fins
*     (it drives the switch's gate only).
*     A transient started with uic and no .ic on pg starts Cf empty, pg at vdd and the mirror off, and
*     with bias_fast at 0 it does not settle within any loop bench's run: a deck with this idac and
*     bias_fast at 0 starts from an operating point, or sets pg to its operating-point voltage with .ic.
*   - Base leg 3000 units: 680 uA in the ring at 5 GHz at typical, 25 C (measured), 3.9 times the ring
*     current of the 8-bit design (173 uA), which lowers the ideal-ring phase-noise bound by 5.9 dB.
*   - DNL, nominal (no mismatch; scratch DC run of each leg's current at itune 0.40 V, typical, 25 C):
*     within 0.004 LSB at every carry (typical 25 C, slow 0 and 105 C, fast 0 C), the largest at the
*     carry into code9; the off-leg bleeds (below) add under 0.1 LSB there. Under the stated threshold
*     mismatch (sigma = avt / sqrt(nfin 0.0705 um L), 18 mV for one fin at l = 60n) a binary leg of 2^k
*     unit fins has a current sigma of about 0.5 sqrt(2^k) LSB, so the carry into code9 has a sigma of
*     about 16 LSB (hand estimate from gm/Id): this DAC is monotonic by construction only without
*     mismatch, and no bench checks its DNL under mismatch.
*   - Rbl9..Rbl0 100 Mohm (times res_scale) from each leg's source node to vdd: an off switch leaves
*     that node with no DC path but leakage, and with all ten legs off (code 0) and the ring's nodes
*     held for the balanced start, ngspice failed the operating point at some bands (bench dco,
*     typical, 0 C: every node NaN, "timestep too small", trouble named at node sr); a 1 Gohm bleed
*     still failed at band 0010, 100 Mohm and 10 Mohm solved it. Through an off leg the bleed passes
*     1.3 to 2.5 nA (0.007 to 0.013 LSB; the off leg's mirror carries it to iout), 16 pA when it is on,
*     so the carry into code9, which turns nine legs off, moves by under 0.1 LSB.
*   - Switches: rvt, l = 20n, 1 fin a unit: at 0.2 uA a fin with the gate at vss they drop about 1.6 mV.
*   - Code inverters: rvt, l = 20n, 2 fins each: they drive only switch gates, statically.
*   - Wire loads 0.15 fF on every internal node (pbias, pg, the reference and leg source nodes, the switch
*     gates).
.subckt idac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bias_fast iout vdd vss
* reference
Nswr sr vss vdd vdd pmos_rvt l=20n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
Nmr pbias pbias sr vdd pmos_rvt l=60n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
Rref pbias vss {15.6k*res_scale}
* reference filter: the mirror gates (pg) take pbias through Rf; Cf holds them to vdd (see above)
Rf pbias pg {35k*res_scale}
Cf pg vdd {190p*cap_scale}
* fast start: Rf shorted while bias_fast is high
Ninpf fsn bias_fast vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninnf fsn bias_fast vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsf pg fsn pbias vdd pmos_rvt l=20n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
* base leg (always on)
Nswb sb vss vdd vdd pmos_rvt l=20n nfin=3000 asej={3000*0.73e-15} adej={3000*0.73e-15} psej={3000*54e-9} pdej={3000*54e-9}
Nmob iout pg sb vdd pmos_rvt l=60n nfin=3000 asej={3000*0.73e-15} adej={3000*0.73e-15} psej={3000*54e-9} pdej={3000*54e-9}
* code bit 9: 512 units
Ninp9 g9 code9 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn9 g9 code9 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw9 s9 g9 vdd vdd pmos_rvt l=20n nfin=512 asej={512*0.73e-15} adej={512*0.73e-15} psej={512*54e-9} pdej={512*54e-9}
Nmo9 iout pg s9 vdd pmos_rvt l=60n nfin=512 asej={512*0.73e-15} adej={512*0.73e-15} psej={512*54e-9} pdej={512*54e-9}
* code bit 8: 256 units
Ninp8 g8 code8 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn8 g8 code8 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw8 s8 g8 vdd vdd pmos_rvt l=20n nfin=256 asej={256*0.73e-15} adej={256*0.73e-15} psej={256*54e-9} pdej={256*54e-9}
Nmo8 iout pg s8 vdd pmos_rvt l=60n nfin=256 asej={256*0.73e-15} adej={256*0.73e-15} psej={256*54e-9} pdej={256*54e-9}
* code bit 7: 128 units
Ninp7 g7 code7 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn7 g7 code7 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw7 s7 g7 vdd vdd pmos_rvt l=20n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
Nmo7 iout pg s7 vdd pmos_rvt l=60n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
* code bit 6: 64 units
Ninp6 g6 code6 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn6 g6 code6 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw6 s6 g6 vdd vdd pmos_rvt l=20n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmo6 iout pg s6 vdd pmos_rvt l=60n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
* code bit 5: 32 units
Ninp5 g5 code5 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn5 g5 code5 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw5 s5 g5 vdd vdd pmos_rvt l=20n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
Nmo5 iout pg s5 vdd pmos_rvt l=60n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
* code bit 4: 16 units
Ninp4 g4 code4 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn4 g4 code4 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw4 s4 g4 vdd vdd pmos_rvt l=20n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
Nmo4 iout pg s4 vdd pmos_rvt l=60n nfin=16 asej={16*0.73e-15} adej={16*0.73e-15} psej={16*54e-9} pdej={16*54e-9}
* code bit 3: 8 units
Ninp3 g3 code3 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn3 g3 code3 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw3 s3 g3 vdd vdd pmos_rvt l=20n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
Nmo3 iout pg s3 vdd pmos_rvt l=60n nfin=8 asej={8*0.73e-15} adej={8*0.73e-15} psej={8*54e-9} pdej={8*54e-9}
* code bit 2: 4 units
Ninp2 g2 code2 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn2 g2 code2 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw2 s2 g2 vdd vdd pmos_rvt l=20n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
Nmo2 iout pg s2 vdd pmos_rvt l=60n nfin=4 asej={4*0.73e-15} adej={4*0.73e-15} psej={4*54e-9} pdej={4*54e-9}
* code bit 1: 2 units
Ninp1 g1 code1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn1 g1 code1 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw1 s1 g1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nmo1 iout pg s1 vdd pmos_rvt l=60n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
* code bit 0: 1 units
Ninp0 g0 code0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Ninn0 g0 code0 vss vss nmos_rvt l=20n nfin=2 asej={2*0.73e-15} adej={2*0.73e-15} psej={2*54e-9} pdej={2*54e-9}
Nsw0 s0 g0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
Nmo0 iout pg s0 vdd pmos_rvt l=60n nfin=1 asej={1*0.73e-15} adej={1*0.73e-15} psej={1*54e-9} pdej={1*54e-9}
* off-leg source bleeds (see above)
Rbl9 s9 vdd {100meg*res_scale}
Rbl8 s8 vdd {100meg*res_scale}
Rbl7 s7 vdd {100meg*res_scale}
Rbl6 s6 vdd {100meg*res_scale}
Rbl5 s5 vdd {100meg*res_scale}
Rbl4 s4 vdd {100meg*res_scale}
Rbl3 s3 vdd {100meg*res_scale}
Rbl2 s2 vdd {100meg*res_scale}
Rbl1 s1 vdd {100meg*res_scale}
Rbl0 s0 vdd {100meg*res_scale}
* wire loads on internal nodes
Cw_pbias pbias vss {0.15f*wire_scale*cap_scale}
Cw_pg pg vss {0.15f*wire_scale*cap_scale}
Cw_sr sr vss {0.15f*wire_scale*cap_scale}
Cw_sb sb vss {0.15f*wire_scale*cap_scale}
Cw_fsn fsn vss {0.15f*wire_scale*cap_scale}
Cw_s0 s0 vss {0.15f*wire_scale*cap_scale}
Cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
Cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
Cw_s3 s3 vss {0.15f*wire_scale*cap_scale}
Cw_s4 s4 vss {0.15f*wire_scale*cap_scale}
Cw_s5 s5 vss {0.15f*wire_scale*cap_scale}
Cw_s6 s6 vss {0.15f*wire_scale*cap_scale}
Cw_s7 s7 vss {0.15f*wire_scale*cap_scale}
Cw_s8 s8 vss {0.15f*wire_scale*cap_scale}
Cw_s9 s9 vss {0.15f*wire_scale*cap_scale}
Cw_g0 g0 vss {0.15f*wire_scale*cap_scale}
Cw_g1 g1 vss {0.15f*wire_scale*cap_scale}
Cw_g2 g2 vss {0.15f*wire_scale*cap_scale}
Cw_g3 g3 vss {0.15f*wire_scale*cap_scale}
Cw_g4 g4 vss {0.15f*wire_scale*cap_scale}
Cw_g5 g5 vss {0.15f*wire_scale*cap_scale}
Cw_g6 g6 vss {0.15f*wire_scale*cap_scale}
Cw_g7 g7 vss {0.15f*wire_scale*cap_scale}
Cw_g8 g8 vss {0.15f*wire_scale*cap_scale}
Cw_g9 g9 vss {0.15f*wire_scale*cap_scale}
.ends idac
