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
* Ports: code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss
*
* Sizes and reasons:
*   - The frequency step: the ring's frequency goes about as I^0.5 to I^0.62 (bench dco, typical, 0 C:
*     band 0000 runs 6.80 to 8.08 GHz from code 0 to 1023; scratch step deck, typical, 25 C, band 0100,
*     codes 280 and 344: 1.20 % more frequency for 1.94 % more current), so one unit over N units on
*     moves the frequency by about 0.62 / N. With 3000 base units and 0 to 1023 code units, N runs
*     from 3000 to 4023: about 0.021 % to 0.015 % a code, 1.0 to 0.8 MHz at 5 GHz (bench model in
*     the clean-clone CI run of commit 7b0fbd9, with this filter: 5 GHz at code 428 of band 0100 at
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
*   - Reference filter Rf = 100k (times res_scale), Cf = 300 pF (times cap_scale) to vdd:
*     corner 1 / (2 pi (Rf + 1.3k) Cf) = 5.2 kHz at typical (1.3k: the diode's 1/gm with Rref), so
*     at 1 MHz the reference's noise is 46 dB down. The resistor's own noise, 4kT Rf shaped by the
*     same low-pass, reaches pg as about 4kT / (Rf (2 pi f Cf)^2) above the corner and iout times
*     the mirror's gm squared (about 18 mS at code 399, typical, from gm/Id): it falls as
*     1 / (Rf Cf^2), so Cf, not Rf, buys it down. Rf Cf^2 = 9e-15 puts it at 1.4e-23 A^2/Hz at
*     1 MHz, 7 % of the output's noise at typical (3 % at slow, 105 C; 18 % at fast, 0 C, where Rf
*     and Cf are 0.8 times and gm is highest). Below some 50 kHz the resistor's noise is larger
*     than the reference's was (4kT Rf gm^2, some 5.6e-19 A^2/Hz, below the corner; 1.1e-19 at
*     10 kHz against 8.2e-21 unfiltered, 1.6e-21 at 100 kHz against 4.8e-21, typical); the loop,
*     whose bandwidth the specification puts at 1.5 MHz or more, suppresses that range.
*     With the filter the output's own legs set the DAC's noise: 1.84e-22 A^2/Hz at 1 MHz, typical
*     (the base leg's mirror Nmob 76 %, its switch 6 %, the code legs that are on 10 %), -87.2 dBc/Hz
*     at 1 MHz, 3.9 dB below the ring's -83.3 (scratch .noise, tuning and ISF runs with the fixtures
*     of bench model; an estimate, as every phase-noise figure here). That floor is the legs' shot
*     noise in weak inversion (Nmob gives 0.73 x 2qI); no filter lowers it, only a lower gm/Id,
*     which needs more headroom than the 0.665 V supply leaves above the ring's vtop.
*     Cf, 300 pF, is the large item: a thin-oxide MOS capacitor at about 10 fF/um^2 (a figure for
*     sizing: the kit's capacitors are ideal) takes some 30 000 um^2, a square of about 175 um.
*     Rf, 100k, is some 100 squares of a high-resistance poly at about 1 kohm a square (a figure
*     for sizing as well).
*     Gate leakage of the 3 000+ mirror fins through Rf lifts pg above pbias by 42 uV at typical and
*     85 uV at slow, 105 C: the current falls by 0.11 % (typical) to 0.17 % (slow); the carry into
*     code9 stayed at +0.07 LSB at typical, slow and fast (DC runs, full-scale LSB; the runs' own
*     spread, at reltol 1e-3, is some 0.005 LSB).
*     The ring's ripple on itune no longer reaches the gates: without the filter it pulled pbias
*     0.65 mV down on average while the ring ran (about 1.8 % more current than at DC at gm/Id 27,
*     typical), so the ring now runs some 2 to 5 % slower at a given band and code (bench dco: every
*     range row still met at typical and slow, both temperatures, single and doubled wire loads).
*   - Start-up: the time constant (Rf + 1.3k) Cf is 30 us at typical (44 us at slow, 19 us at fast).
*     At power-up Cf holds pg at vdd, the mirror is off, and the current comes within 1 % of its
*     final value after 203 us at typical and 275 us at slow (0.1 %: 273 and 376 us; scratch
*     transient, vdd ramped from 0 in 1 us, code 399 / 195). The band search starts some 13
*     reference cycles (42 ns) after reset, so the design needs a stated power-up wait: the logic's
*     reset must stay asserted for at least 400 us after the supply is up. There is no fast-start
*     switch (it would need a start-up input); the model's cold start begins at the release of that
*     reset, with the bias settled. A transient started with uic and no .ic on pg starts Cf empty,
*     pg at vdd and the mirror off (scratch run, typical, the oscillator fixture: pg 0.700 V and
*     itune 0.14 V from 0.9 to 1.5 ns, against 0.398 V and 0.39 V from an operating point), and it
*     does not settle within any bench's run: a deck with this idac starts from an operating point,
*     or sets pg to its operating-point voltage with .ic.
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
.subckt idac code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss
* reference
Nswr sr vss vdd vdd pmos_rvt l=20n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
Nmr pbias pbias sr vdd pmos_rvt l=60n nfin=128 asej={128*0.73e-15} adej={128*0.73e-15} psej={128*54e-9} pdej={128*54e-9}
Rref pbias vss {15.6k*res_scale}
* reference filter: the mirror gates (pg) take pbias through Rf; Cf holds them to vdd (see above)
Rf pbias pg {100k*res_scale}
Cf pg vdd {300p*cap_scale}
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
