# EGAL design conventions

These hold for every block file in blocks/, every bench in benches/ and every script in egal/.

## Supply, corners, parameters
- One supply, `vdd`, at the corner's value (0.665, 0.70 or 0.735 V). Temperatures 0, 25 and 105 C.
- Every deck and every subcircuit may read the global parameters `vdd`, `res_scale`, `cap_scale`,
  `wire_scale` and `avt_mv_um`. The sign-off command sets them last, so a deck cannot override them;
  a bench that needs other values asks for them through a row's `at`.

## Devices
- ASAP7 BSIM-CMG only, through OSDI: instance names start with `N` (for example `Nmn1`, `Nmp1`),
  models `nmos_rvt` and `pmos_rvt` (`lvt`/`slvt` only with a reason in the comment), `l=` in metres,
  always `l=20n`: ASAP7 draws every gate at 20 nm (its design rule manual, section 3.4, GATE.W.1), so a
  longer channel is a series stack of 20 nm devices, each its own mismatch draw, and area for matching or
  flicker comes from fins and stacks (blocks/dco_cell.sp at 40n and blocks/idac.sp at 60n do not meet this yet:
  signoff/pending); `nfin=` a whole number.
- Junction areas on every device (the kit's cards leave them to the instance): for `nfin=n`,
  `asej={n*0.73e-15} adej={n*0.73e-15} psej={n*54e-9} pdej={n*54e-9}` (one fin pitch of 27 nm by
  a 27 nm diffusion on each side, perimeter two pitches a fin).
- Resistors and capacitors are ideal, and always scaled: `R1 a b {2k*res_scale}`, `C1 a b {1f*cap_scale}`.

## Wire loads (stated loads, every bench)
- 0.15 fF on every net inside a leaf block (every node that is not a port), written in the block:
  `Cw_node node vss {0.15f*wire_scale*cap_scale}`.
- 1.0 fF on every net that joins two analog blocks, written in the parent that joins them
  (dco, div16, egal_analog) or in the bench where a bench joins them.
- 2.0 fF on every net between the logic and an analog block, written in egal_analog on its logic ports.
- clk_out drives the link: 5 fF of wire and the input of a kit INVx4_ASAP7_75t_R.

## Buses and port order
- Port order is the one in the page of blocks and ports; buses are written as separate ports,
  most significant bit first: `band3 band2 band1 band0`, `code9 ... code0`, `dac9 ... dac0`, `trim5 ... trim0`.
- Band bits B = 4 (16 bands, binary weighted); DAC bits N = 10 (binary weighted, plus a fixed base
  current so that code 0 never starves the ring); trim bits T = 6 (trim5 ... trim0; code 32 the centre).

## Signal senses
- `bbpd`: samples `d` (feedback) on the rising edge of `clk` (reference); `q = 1` when `d` was still
  low at that edge, that is when the feedback lags; `qb` is its complement.
- `early` (egal_analog) is the bbpd's q: 1 means the reference edge came before the feedback edge, so
  the oscillator must speed up. A larger DAC code means more current into itune and a higher frequency;
  a band bit that is 1 adds capacitance and lowers the frequency.
- `trim` (dcc_trim): a larger code lowers the duty of clk_out (dcc_search's default sense). `duty_hi`
  (duty_det's hi): 1 when clk_out's duty is above 50%, decided on clk_ref's falling edge.

## Files
- One block a file: `blocks/NAME.sp` holds `.subckt NAME ports` ... `.ends NAME` and nothing else but
  comments. Parents (dco, div16, egal_analog) instantiate leaves by name and are `.include`d by benches;
  signoff lists the leaves only.
- The comment at the top of each block gives its topology, its ports, and the reason for each size.
- No ideal source, switch, delay, controlled source or behavioural element in a block file.

## Simulation
- ngspice 45, `set num_threads=1`, trap integration (`.options method=trap`), a step of 1 ps or less
  (0.5 ps for frequency, 0.25 ps where a figure is a few picoseconds); check a step by halving it once.
- An aborted ngspice run may exit 0: benches read the log and fail on `Error`, `aborted`,
  `timestep too small` or a missing measure.
- Benches print figures only as `name = number` on standard output, in the unit the limit states;
  everything else goes to standard error or to a file.
