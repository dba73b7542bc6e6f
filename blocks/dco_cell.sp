* dco_cell: latch-coupled feed-forward differential delay cell of the EGAL ring oscillator.
*
* Topology (after "Integration Techniques of Phase Locked Loops for SoCs in Fine Design-Rule Process",
* section 3.2.3 (b), the Type-A cell: a push-pull charge/discharge block and a cross-coupled CMOS latch
* between the two outputs):
*   - charge/discharge block: two push-pull inverters, inp -> outn (Nmp1/Nmn1) and inn -> outp (Nmp2/Nmn2),
*     PMOS sources on vtop, NMOS sources on vss;
*   - latch: two cross-coupled inverters between outp and outn (Nmp3/Nmn3 drive outp from outn,
*     Nmp4/Nmn4 drive outn from outp), fed from the same vtop.
*   vtop is the current node: the cell has no supply port and runs only on the current that the DAC
*   sources into vtop, so that current sets the delay (f = I / (2 N C V), section 3.2.3 (b)).
*   Each single-ended path inverts, so the cell is differentially non-inverting; the ring (dco) closes
*   with a crossing. PMOS bulks are tied to their source (vtop); NMOS bulks to vss.
*
* Ports: inp inn outp outn vtop vss
*
* Sizes and reasons:
*   - Inverter-to-latch width ratio 64 : 32 fins (2 : 1), every device l = 40n.
*     The section says that the transconductance of the latch transistors must stay below that of the
*     corresponding charge/discharge transistors, or the two outputs latch and the oscillation stops,
*     and that this is met by making the inverter pairs wider than the latch pairs at equal length.
*     With equal l and equal device flavour, gm scales with fins at every corner (process, supply and
*     temperature move both pairs alike), so the latch's gm is half the inverters' at every corner and
*     an inverter whose input has switched always overpowers the latch that holds its output: the ring
*     cannot stall. A ratio of 2 keeps enough latch gain to hold the outputs in anti-phase.
*     Measured (bench dco, schematic): no swept point stalled at any corner, temperature or wire load
*     run (typical, slow and fast, 0 and 105 C, wire loads single and doubled, 48 points each). The earlier 16 : 8 cell, with the latch made as wide as the inverters (the
*     planted fault), still started at every point of a reduced sweep but ran about 30 % slower.
*   - 64 fins on the inverters, 32 on the latch: four times the 16 : 8 of the first design, for four
*     times its current. The ring's phase-noise bound falls as 1 / P (the ideal-ring bound
*     L = 7.33 kT/P (f0/df)^2), so the ring runs on 0.55 to 0.90 mA at 5 GHz over the corners
*     (0.68 mA at typical, 25 C, against 0.17 mA before: a bound 5.9 dB lower). With fins and
*     current scaled together the current density, and so vtop (0.37 to 0.43 V over the corners and
*     codes, bench dco), stays as it was, inside the DAC's headroom under a
*     0.665 V supply; fewer fins at that current would raise vtop into the mirror's headroom.
*   - l = 40n (twice the minimum) on every ring device for lower flicker noise; the speed allows it
*     with the slvt flavour.
*   - slvt flavour: the ring must run from a starved vtop of about 0.5 V or less below a 0.665 V supply
*     (the DAC's PMOS mirror and switch need the rest). Measured in scratch with the 16-fin cell,
*     three stages at l = 40n fed by an ideal current, ss, 105 C, explicit load a node times 1.2: rvt
*     gave 5.2 GHz at vtop 0.68 V with 5 fF; lvt 5.5 GHz at 0.47 V and slvt 6.1 GHz at 0.40 V with
*     2 fF. Only slvt leaves margin for band parasitics and doubled wire loads.
*   - No wire load here: every net of the cell is a port (the parent, dco, loads the nets that join cells).
.subckt dco_cell inp inn outp outn vtop vss
Nmp1 outn inp vtop vtop pmos_slvt l=40n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmn1 outn inp vss vss nmos_slvt l=40n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmp2 outp inn vtop vtop pmos_slvt l=40n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmn2 outp inn vss vss nmos_slvt l=40n nfin=64 asej={64*0.73e-15} adej={64*0.73e-15} psej={64*54e-9} pdej={64*54e-9}
Nmp3 outp outn vtop vtop pmos_slvt l=40n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
Nmn3 outp outn vss vss nmos_slvt l=40n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
Nmp4 outn outp vtop vtop pmos_slvt l=40n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
Nmn4 outn outp vss vss nmos_slvt l=40n nfin=32 asej={32*0.73e-15} adej={32*0.73e-15} psej={32*54e-9} pdej={32*54e-9}
.ends dco_cell
