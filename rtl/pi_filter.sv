`timescale 1ps/1ps
// pi_filter: bang-bang proportional-integral loop filter of EGAL with four gears and a
// first-order delta-sigma dither of the DAC code's fraction.
//
// Clock and reset: clk_ref (312.5 MHz); rst_n is the core's asynchronous active-low reset.
//
// Ports
//   early         bang-bang decision: 1 = the reference edge came first (the feedback lags),
//                 the oscillator must speed up: s = +1 and the code goes up; 0: s = -1
//                 (egal_ctrl's capture flop, which takes the detector's output at the falling edge
//                 before this edge; early drives only the selects of the 2:1 multiplexers in front
//                 of the flops, between next values worked out for both decisions)
//   en            1: the filter takes a decision at this edge (the sequencer's acquisition and
//                 tracking states); 0: everything holds
//   load          the integrator and the code take load_code (integ = load_code << F, dither
//                 error 0), the gear returns to 0 and the shift window restarts; wins over en
//   gear_rst      the gear returns to 0 and the shift window restarts (the integrator keeps
//                 its value; the answer to a loss of lock)
//   gear_ret      the gear returns to 2, as gear_rst does to 0 (the answer to a run longer than
//                 run_max before lock: seq.sv); gear_rst wins
//   kp, ki        gain fields of the gear in force (from regs), each {e[4:0], m[1:0]}: the step
//                 is 0 when e = 0, else ((4 + m) << (e - 1)) >> 2 units of 2^-F code, that is
//                 (1 + m/4) * 2^(e-17) DAC code (e = 17, m = 0: one code; quarter-octave steps
//                 between powers of two); e above DAC_BITS + F counts as DAC_BITS + F
//   shift_win/net/chg, gear_force_en, gear_force: the gear shift (below)
//   code_d, code_we  the DAC code that this edge gives (code_we = 1: at a load, load_code; at a
//                 decision, the dithered code below): egal_ctrl's output register takes it, so the
//                 code leaves the IP straight from a flop; code_we = 0: the code holds
//   code_d_up, code_d_dn  code_d for early = 1 and for early = 0, both worked out from registers
//                 alone: egal_ctrl's output register selects between its next values by the
//                 decision, so that early reaches it only at a multiplexer's select
//   gear          (registered); rail_lo/rail_hi: the integrator sits at 0 / at its top
//                 (decoded from the integrator); prev_early: the decision of the last edge with
//                 en = 1 (the lock detector's previous decision too); integ_code: the
//                 integrator's whole codes (its top DAC_BITS bits, for the sequencer)
//
// Number format: integ is unsigned, DAC_BITS integer bits and F = 16 fractional bits, range
// 0 .. (2^DAC_BITS - 1) << F (the integer rail, so that the dithered code never exceeds the
// top code). Each edge with en = 1 and load = 0, with s = +1 if early else -1:
//   integ' = clamp(integ + s * ki_step, 0, IMAX)     (saturates at the rails: no wrap, no windup)
//   y      = clamp(integ' + s * kp_step, 0, IMAX)
//   v      = y + e                                   (e: the F-bit dither error)
//   code'  = v >> F,   e' = v mod 2^F                (first-order error feedback)
// so the mean of code over N edges equals the mean of y / 2^F within 1/N code.
// The gains used at an edge are those of the gear in force before that edge.
//
// Latency: a decision sampled at edge k sets the code register at edge k (visible after it).
// The integrator, the dither error and the window's counters are loaded (load) before the filter
// first decides, so they have no reset; gear, an output, has one.
//
// Gear shift (the loop bandwidth changed in stages, as in "Integration Techniques of Phase
// Locked Loops for SoCs in Fine Design-Rule Process", section 4.3.5): each gear's proportional
// step is smaller than the gear before (gear 0 32 codes, gear 1 5, gear 2 2 at the defaults in
// regs.sv) and its integral step a seventh to a tenth, and a gear shifts to the next when its
// integrator has settled. Gears 1 and 2 judge that over windows of W = 2^(1 + shift_win + gear)
// decisions (16 and 32 at the defaults; at most 256). At the window's last decision, if |sum of
// s over the window| <= shift_net (the integrator moved by at most shift_net integral steps: the
// decisions are balanced) and the window held at least shift_chg sign changes of early (the
// phase sits at the detector's threshold rather than slewing or slipping cycles), the gear goes
// up by one, up to gear 3 (the tracking gear); the integrator takes that edge's step as at any
// other decision (no transfer at a shift of gears 1 and 2: below). Every window starts afresh.
// The window's end compares with >=: a SHIFT write that shortens the window past its count ends
// it at the next decision (that window then held more than the new W decisions). A sign change
// is a decision that differs from the previous one; the first decision after a load or a gear
// reset has no predecessor.
// Removed: the bumpless transfer at a shift of gears 1 and 2 (the integrator took the mean of
// the proportional path over the window, net * kp_step / W, on top of its step). With the shift
// taken only when |net| <= shift_net, it moved the integrator by at most shift_net * kp / W: at
// the defaults 2 * 5 / 16 = 0.625 code in gear 1 and 2 * 2 / 32 = 0.125 code in gear 2, below
// the error that gear 0's period mean leaves (a median 1.7 codes, below); it took some 1,600 of
// the filter's cells (a product and an adder and clamp of the integrator's width for each
// decision).
// The handover sweep of bench model (egal.cycle.sweep, 704 cases a corner) locked as many cases
// without it as with it, one more at slow, on the tunings of bench model's runs at typical, slow
// and fast, each also with wire_scale 2 (the note "Flow: a run costs some 20 CPU-minutes, and
// what it took", section "The logic's cells and the router's tiles"). The SHIFT fields keep
// their meaning (the windows, net and sign changes that judge a gear settled); GAIN1 and GAIN2
// their steps.
// Gear 0 (the acquisition gear) shifts on its limit cycle instead: at a sign change to early (an
// up change: early = 1 after early = 0) that closes a whole period of that cycle, the decisions
// from the up change before it up to this one numbering PERIOD_MIN to PERIOD_MAX (4 to 16: its
// period is 6 to 10 at the three corners; fewer is the detector's coin toss at half a period of
// phase error, more a slew or a cycle slip). Over a whole period the phase returns to the
// threshold, so the mean code over it is the code that holds the frequency, whatever the
// integrator's error left the limit cycle lopsided; at the shift the integrator takes that mean
// (its fraction too), pc0 + pdev / N: pc0 the integrator's code (its integer part) after the step
// of the period's first decision, pdev the sum of (code - pc0) over the period's N decisions, and
// 1/N a table of round(2^8 / N), 7 bits (RB, below). The table's entries lie within 1.6% of
// 2^8 / N (at N = 9, 10, 12, 13, 14: 28, 26, 21, 20, 18), so the mean is within |pdev / N| * 1.6%
// codes of the exact one. pc0 is taken from the integrator, which sits near the middle of gear
// 0's limit cycle, so that |pdev / N| stays small: at most 38 codes over the gear-0 shifts of the
// handover sweep on bench model's tunings at typical, slow and fast (the default gains), against
// 64 when pc0 was the code given at the first decision, the top of the cycle. The table's error
// there was at most 0.54 code (rms 0.18), against 0.09 (rms 0.013) with the table of
// round(2^12 / N) in 11 bits that it replaced; the exact mean itself lay a median 1.7 codes (90th
// percentile 4.3) off the 5 GHz code. The product PW by 8 bits instead of PW by 12 leaves the
// filter some 210 cells smaller (synthesis with the hierarchy kept), and the handover sweep
// locked as many cases (same note and section as above); with pc0 at the cycle's top the same
// table lost cases at typical. The shift then comes at a known point of the cycle (the phase
// just past the threshold), with the integrator at the code of the 5 GHz frequency rather than
// where gear 0's last window left it (bench loop: the note "Bench loop: the gear handover and
// the held window"). In gear 0 wcnt counts the decisions since the last up change (saturating at 255)
// and net and chg stay 0; the first up change after a load, a gear reset or the gear's forcing
// starts the first period (pstart).
// Gear 0's first sign change after a load gives back three quarters of the integrator's move
// since the load, before that edge's steps: base = pc0 + floor((integ - pc0) / 4) (pc0 holds the
// loaded code until gear 0's first up change), then integ' = clamp(base + s * ki_step) and
// y = clamp(base + s * (kp_step + ki_step)); at every other edge base = integ. The run of equal
// decisions that this sign change ends (the slew after a phase step) wound the integrator up by
// ki_step a decision, beyond the frequency error, and the wind-up made the slew's overshoot and
// the limit cycle after it deep and lopsided; with a quarter kept, the limit cycle that follows
// swings about the frequency's code within gear 0's own amplitude, and a frequency error still
// keeps a quarter of the first run's move (egal.cycle's handover sweep: more cases lock than
// without, 677 of 704 at typical in bench model against 645; bench loop:
// docs/notes/loop-gear-handover.md, "Third attempt"). unw (1 flop) marks that the first
// sign change is still to come: set at a load, cleared at a gear reset and at any sign change.
// gear_force_en = 1 holds the gear at gear_force and clears the window.
//
// Sizes: IW = DAC_BITS + F bits for the integrator, 0 <= integ < 2^IW. The largest single step
// (e = IW, m = 3) is 7 * 2^(IW-3) = 1.75 * 2^(IW-1), and kp + ki together twice that, 3.5 *
// 2^(IW-1), so integ +- ki_step and integ +- (kp_step + ki_step) lie inside -3.5 * 2^(IW-1) ..
// 5.5 * 2^(IW-1): the update is worked in SW = IW + 3 signed bits (-8 * 2^(IW-1) .. below
// 8 * 2^(IW-1)), which also hold kp_step + ki_step. (IW + 2 signed bits end at 4 * 2^(IW-1):
// at the largest gain fields integ + kp_step + ki_step wrapped negative from near the top of the
// range, and the code went to 0 where it must clamp to the top code. The bottom, -3.5 * 2^(IW-1),
// fitted either way.) Gear 0's mean at a shift is worked in TW = IW + 4 signed bits (below).
// The window's counters: wcnt 8 bits (W - 1 <= 255), net 9 bits signed (the sum of at most 255
// decisions before the window's last), chg 4 bits saturating at 15 (shift_chg is at most 15).
// Gear 0's period: pc0 DAC_BITS bits, pdev PW = DAC_BITS + 5 bits signed (16 terms of at most
// 2^DAC_BITS - 1 in size: it wraps only in periods longer than PERIOD_MAX, which do not shift),
// pstart 1 bit: DAC_BITS + 6 flops, and unw 1 flop. The mean: pdev times the RB = 7-bit reciprocal (at most 64),
// a signed product of PW + 8 bits, shifted by F - RECIP_BITS = 8 and added to pc0 << F, in TW bits
// (|pdev * 64 * 256| < 2^(PW + 13) = 2^(IW + 2)).
module pi_filter #(
    parameter int DAC_BITS = 10
) (
    input  logic                clk_ref,
    input  logic                rst_n,
    input  logic                early,
    input  logic                en,
    input  logic                load,
    input  logic [DAC_BITS-1:0] load_code,
    input  logic                gear_rst,
    input  logic                gear_ret,
    input  logic [6:0]          kp,
    input  logic [6:0]          ki,
    input  logic [2:0]          shift_win,
    input  logic [3:0]          shift_net,
    input  logic [3:0]          shift_chg,
    input  logic                gear_force_en,
    input  logic [1:0]          gear_force,
    output logic [DAC_BITS-1:0] code_d,
    output logic [DAC_BITS-1:0] code_d_up,
    output logic [DAC_BITS-1:0] code_d_dn,
    output logic                code_we,
    output logic [1:0]          gear,
    output logic                prev_early,
    output logic                rail_lo,
    output logic                rail_hi,
    output logic [DAC_BITS-1:0] integ_code
);
    localparam int F  = 16;
    localparam int IW = DAC_BITS + F;
    localparam int SW = IW + 3;                     // the update's signed width (Sizes, above)
    localparam int TW = IW + 4;                     // gear 0's mean's signed width
    localparam logic [IW-1:0] IMAX = ((1 << DAC_BITS) - 1) << F;
    localparam logic [4:0]    GMAX = 5'(IW);        // fields above this count as this
    localparam int PW = DAC_BITS + 5;               // pdev's signed width
    localparam int PERIOD_MIN = 4, PERIOD_MAX = 16; // gear 0's period that shifts (decisions)
    localparam int UNWIND_SHIFT = 2;                // gear 0's first sign change keeps 2^-2 of the move
    localparam int RECIP_BITS = 8;                  // gear 0's table holds round(2^RECIP_BITS / N)
    localparam int RB = RECIP_BITS - 1;             // its width: round(2^8 / 4) = 64 at most

    logic [IW-1:0]     integ;
    logic [F-1:0]      ds_err;
    logic              have_prev;
    logic [7:0]        wcnt;       // decisions in the current window before this one
    logic signed [8:0] net;        // sum of s over the window before this decision
    logic [3:0]        chg;        // sign changes in the window (saturates at 15)
    logic [DAC_BITS-1:0]  pc0;     // gear 0: the code given at the period's first decision
    logic signed [PW-1:0] pdev;    // gear 0: the sum of (code - pc0) over the period so far
    logic                 pstart;  // gear 0: a period has started (an up change in this stay)
    logic                 unw;     // gear 0: the first sign change since the load is still to come

    // gain steps: (4 + m) << (e - 1) worked in SW + 3 bits, then >> 2 (at most 7 * 2^(IW-3))
    function automatic logic signed [SW-1:0] step_of(input logic [6:0] g);
        logic [4:0]      e;
        logic [SW+2:0]   wide;
        e = (g[6:2] > GMAX) ? GMAX : g[6:2];
        wide = (e == 5'd0) ? '0 : ((SW+3)'(4 + g[1:0]) << (e - 5'd1));
        return $signed(wide[SW+1:2]);
    endfunction
    logic signed [SW-1:0] kp_step, ki_step;
    assign kp_step = step_of(kp);
    assign ki_step = step_of(ki);

    // The decision arrives late in the cycle: egal_ctrl's capture flop takes it at the falling
    // edge before this rising edge. Every register's next value is therefore worked out for both
    // decisions, s = +1 (index 1) and s = -1 (index 0), from the registers alone, and early only
    // selects between the two (the last 2:1 multiplexer in front of each flop), so that its path
    // to the flops is a multiplexer's select and the capture flop keeps most of its half period
    // to resolve. Nothing else reads early. The selects are written as and-or (sel), not as ?:
    // Yosys's resource sharing (its share pass) merges arithmetic whose results a multiplexer
    // picks by one select into one adder with the select on its input, which put early back in
    // front of the integrator's adder (a path of some 1.3 ns from the capture flop at the slow
    // corner); it does not see through and-or. The term a & b keeps a bit that both choices
    // share known in simulation when s is unknown, as ?: does (synthesis drops it as redundant).
    function automatic logic [IW-1:0] sel(input logic s, input logic [IW-1:0] a, input logic [IW-1:0] b);
        return (a & {IW{s}}) | (b & {IW{~s}}) | (a & b);      // s ? a : b
    endfunction
    logic [1:0][IW-1:0]       integ_d;     // integ's next value at this edge, for each s
    logic [1:0][F-1:0]        ds_err_d;
    logic [1:0]               prev_d;
    logic [1:0][8:0]          net_d;
    logic [1:0][3:0]          chg_d;
    logic [1:0][1:0]          gear_d;
    logic [1:0][DAC_BITS-1:0] code_s;      // the dithered code, for each s
    logic [1:0][7:0]          wcnt_d;
    logic [1:0][DAC_BITS-1:0] pc0_d;
    logic [1:0][PW-1:0]       pdev_d;
    logic [1:0]               pstart_d;
    logic [1:0]               unw_d;

    // gear-shift window: what does not depend on the decision
    logic [7:0] wlen;          // W - 1
    logic       win_end;
    logic [3:0] wexp;
    assign wexp    = ({1'b0, shift_win} + {2'b00, gear} > 4'd7) ? 4'd7 : {1'b0, shift_win} + {2'b00, gear};
    assign wlen    = 8'((2 << wexp) - 1);
    assign win_end = (wcnt >= wlen);

    logic signed [SW-1:0] kpi_step;
    assign kpi_step = kp_step + ki_step;

    logic grst;                // a gear reset, to 0 (gear_rst) or to 2 (gear_ret): the window restarts
    assign grst = gear_rst || gear_ret;

    // gear 0's period: its length and the integrator's value at a shift on it, from registers alone
    // (the decisions of the period are those before this edge's)
    logic               period_len;        // PERIOD_MIN <= wcnt <= PERIOD_MAX
    logic [RB-1:0]      recip;             // round(2^8 / wcnt) for those lengths
    logic signed [TW-1:0] mean_raw;
    logic [IW-1:0]      mean_integ;
    assign period_len = (wcnt >= 8'(PERIOD_MIN)) && (wcnt <= 8'(PERIOD_MAX));
    // (a chain of ?: rather than a case: Yosys made the case a ROM and moved wcnt's flops behind it, so that
    // the table's bits became flops fed from early_q through wcnt's next value)
    assign recip = (wcnt == 8'd4)  ? 7'd64 : (wcnt == 8'd5)  ? 7'd51 : (wcnt == 8'd6)  ? 7'd43 :
                   (wcnt == 8'd7)  ? 7'd37 : (wcnt == 8'd8)  ? 7'd32 : (wcnt == 8'd9)  ? 7'd28 :
                   (wcnt == 8'd10) ? 7'd26 : (wcnt == 8'd11) ? 7'd23 : (wcnt == 8'd12) ? 7'd21 :
                   (wcnt == 8'd13) ? 7'd20 : (wcnt == 8'd14) ? 7'd18 : (wcnt == 8'd15) ? 7'd17 :
                   (wcnt == 8'd16) ? 7'd16 : 7'd0;     // 0: not a period that shifts
    logic signed [PW+RB:0] prod_n;         // pdev * recip: PW + RB + 1 signed bits hold it
    logic signed [TW-1:0]  mean_prod;
    logic signed [PW-1:0]  pdev_less_pc0;  // pdev - pc0, which both decisions' sums share
    assign prod_n        = pdev * $signed({1'b0, recip});
    assign mean_prod     = {{(TW-PW-RB-1){prod_n[PW+RB]}}, prod_n};
    assign mean_raw      = $signed({4'd0, pc0, {F{1'b0}}}) + (mean_prod <<< (F - RECIP_BITS));
    assign pdev_less_pc0 = pdev - $signed({5'd0, pc0});
    assign mean_integ = (mean_raw > $signed({4'd0, IMAX})) ? IMAX :
                        (mean_raw < 0) ? '0 : mean_raw[IW-1:0];

    // gear 0's first sign change after a load: the integrator keeps a quarter of its move since the
    // load (pc0 holds the loaded code until then), pc0 + floor((integ - pc0) / 4), from registers
    // alone; between pc0 << F and integ, so within 0 .. IMAX
    logic signed [IW+1:0] unw_dev;
    logic [IW-1:0]        unw_integ;
    assign unw_dev   = $signed({2'b00, integ}) - $signed({2'b00, pc0, {F{1'b0}}});
    assign unw_integ = IW'($signed({2'b00, pc0, {F{1'b0}}}) + (unw_dev >>> UNWIND_SHIFT));

    for (genvar d = 0; d < 2; d++) begin : g_s
        localparam bit UP = (d == 1);          // s = +1 (early = 1)

        // integrator and proportional path with saturation, from the integrator or, at gear 0's
        // first sign change after a load, from its unwound value
        logic signed [SW-1:0] integ_raw, y_raw;
        logic [IW-1:0]        integ_next, y_clip, base;
        logic                 unwind;
        assign unwind     = !gear_force_en && gear == 2'd0 && unw && have_prev && (prev_early != UP);
        assign base       = unwind ? unw_integ : integ;
        assign integ_raw  = $signed({2'b00, base}) + (UP ? ki_step : -ki_step);
        assign integ_next = (integ_raw > $signed({2'b00, IMAX})) ? IMAX :
                            (integ_raw < 0) ? '0 : integ_raw[IW-1:0];
        // y from base in parallel with integ_next: kp and ki steps have the same sign, so
        // clamp(base + s (ki + kp)) equals clamp(clamp(base + s ki) + s kp) at every value (a
        // clamp in the direction of s is followed by a step in that direction, clamped again)
        assign y_raw      = $signed({2'b00, base}) + (UP ? kpi_step : -kpi_step);
        assign y_clip     = (y_raw > $signed({2'b00, IMAX})) ? IMAX :
                            (y_raw < 0) ? '0 : y_raw[IW-1:0];

        // first-order delta-sigma: y_clip <= IMAX and ds_err < 2^F, so the sum fits in IW bits
        logic [IW-1:0] ds_sum;
        assign ds_sum = y_clip + {{DAC_BITS{1'b0}}, ds_err};

        // the window's sum and sign changes with this decision
        logic              sign_change, settled;
        logic signed [9:0] net_next;
        logic [3:0]        chg_next;
        logic [9:0]        net_abs;
        assign sign_change = have_prev && (prev_early != UP);
        assign net_next    = 10'(net) + (UP ? 10'sd1 : -10'sd1);
        assign chg_next    = (chg == 4'hF) ? chg : chg + {3'd0, sign_change};
        assign net_abs     = net_next[9] ? 10'(-net_next) : 10'(net_next);
        assign settled     = (net_abs <= {6'd0, shift_net}) && (chg_next >= shift_chg);

        // a shift of gears 1 and 2: the window's last decision, settled
        logic                 shift_up;
        assign shift_up        = !gear_force_en && gear != 2'd0 && win_end && settled && gear != 2'd3;

        // gear 0: an up change closes a period; one of PERIOD_MIN .. PERIOD_MAX decisions shifts
        logic up_change, shift0, in_g0;
        logic signed [PW-1:0] code_dev;    // this decision's code, signed: pdev's next sum adds it to
                                           // pdev - pc0
        assign in_g0     = !gear_force_en && gear == 2'd0;
        assign up_change = UP && have_prev && !prev_early;
        assign shift0    = in_g0 && up_change && pstart && period_len;
        assign code_dev  = $signed({5'd0, code_s[d]});

        // the registers' next values with this decision (load first, then a gear reset to 0 or 2, then en)
        assign code_s[d]   = ds_sum[IW-1:F];
        assign integ_d[d]  = load ? {load_code, {F{1'b0}}} :
                             (grst || !en) ? integ :
                             shift0 ? mean_integ : integ_next;
        assign ds_err_d[d] = load ? '0 : (grst || !en) ? ds_err : ds_sum[F-1:0];
        assign prev_d[d]   = load ? 1'b0 : (grst || !en) ? prev_early : UP;
        assign net_d[d]    = (load || grst) ? '0 : !en ? net :
                             (gear_force_en || win_end || in_g0) ? '0 : net_next[8:0];
        assign chg_d[d]    = (load || grst) ? '0 : !en ? chg :
                             (gear_force_en || win_end || in_g0) ? '0 : chg_next;
        assign gear_d[d]   = (load || gear_rst) ? (gear_force_en ? gear_force : 2'd0) :
                             gear_ret ? 2'd2 :
                             !en ? gear :
                             gear_force_en ? gear_force :
                             (shift_up || shift0) ? gear + 2'd1 : gear;
        assign wcnt_d[d]   = (load || grst) ? '0 : !en ? wcnt :
                             gear_force_en ? '0 :
                             in_g0 ? (shift0 ? '0 : up_change ? 8'd1 : (wcnt == 8'hFF) ? wcnt : wcnt + 8'd1) :
                             win_end ? '0 : wcnt + 8'd1;
        // a period starts at an up change: pc0 the integrator's code after this edge's step, pdev the
        // first decision's term, its code less pc0 (0 .. kp + ki + 1 codes: at an up change s = +1)
        assign pc0_d[d]    = load ? load_code :
                             (!grst && en && in_g0 && up_change && !shift0) ? integ_next[IW-1:F] : pc0;
        assign pdev_d[d]   = (load || grst || !en || !in_g0 || shift0) ? pdev :
                             up_change ? PW'(code_dev - $signed({5'd0, integ_next[IW-1:F]})) :
                             PW'(pdev_less_pc0 + code_dev);
        assign pstart_d[d] = (load || grst) ? 1'b0 : !en ? pstart :
                             gear_force_en ? 1'b0 :
                             in_g0 ? (shift0 ? 1'b0 : up_change ? 1'b1 : pstart) : pstart;
        assign unw_d[d]    = load ? 1'b1 : grst ? 1'b0 : !en ? unw : sign_change ? 1'b0 : unw;
    end

    assign integ_code = integ[IW-1:F];
    assign rail_lo   = (integ == '0);
    assign rail_hi   = (integ == IMAX);
    assign code_we   = load || (en && !grst);
    assign code_d_up = load ? load_code : code_s[1];
    assign code_d_dn = load ? load_code : code_s[0];
    assign code_d    = DAC_BITS'(sel(early, IW'(code_d_up), IW'(code_d_dn)));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) gear <= 2'd0;
        else        gear <= 2'(sel(early, IW'(gear_d[1]), IW'(gear_d[0])));
    end

    always_ff @(posedge clk_ref) begin
        integ      <= sel(early, integ_d[1], integ_d[0]);
        ds_err     <= F'(sel(early, IW'(ds_err_d[1]), IW'(ds_err_d[0])));
        prev_early <= 1'(sel(early, IW'(prev_d[1]), IW'(prev_d[0])));
        net        <= 9'(sel(early, IW'(net_d[1]), IW'(net_d[0])));
        chg        <= 4'(sel(early, IW'(chg_d[1]), IW'(chg_d[0])));
        wcnt       <= 8'(sel(early, IW'(wcnt_d[1]), IW'(wcnt_d[0])));
        pc0        <= DAC_BITS'(sel(early, IW'(pc0_d[1]), IW'(pc0_d[0])));
        pdev       <= PW'(sel(early, IW'(pdev_d[1]), IW'(pdev_d[0])));
        pstart     <= 1'(sel(early, IW'(pstart_d[1]), IW'(pstart_d[0])));
        unw        <= 1'(sel(early, IW'(unw_d[1]), IW'(unw_d[0])));
    end

    // the previous decision's presence does not depend on the decision
    always_ff @(posedge clk_ref) begin
        if (load || grst) have_prev <= 1'b0;
        else if (en)          have_prev <= 1'b1;
    end
endmodule
