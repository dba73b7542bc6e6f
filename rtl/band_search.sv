`timescale 1ps/1ps
// fb_counter and band_search: calibration by counting, as in "Integration Techniques of Phase
// Locked Loops for SoCs in Fine Design-Rule Process", section 4.3.7 (the divider's output is
// counted and compared with the reference).
//
// ---------------------------------------------------------------------------------------------
// fb_counter: the ONLY logic of EGAL clocked by fb. A 4-bit Gray counter of fb's rising edges is
// registered on fb (the next Gray count from the present one, so the register itself holds
// Gray code); it is synchronised into clk_ref by two flops (gray_s1 on clk_ref's FALLING edge,
// gray_s2 on the rising edge) and converted back to binary after them, from gray_s2 and a third
// flop (gray_s3, on the rising edge, one reference cycle older).
// Gray code: consecutive counts differ in one bit, and fb's edges are some 1.4 ns apart or more
// (fb is at most about 2.3 times the reference at the fastest band), so when clk_ref samples the
// Gray register at most one bit is in transition: the first flop settles to the count before or
// after that fb edge, never to a mixture. The first flop drives the second flop's input alone,
// with no logic between, so that it has the half reference period from the falling edge to the
// rising one (1.6 ns) to leave a metastable state; the difference, and the count (acc) after it,
// read only gray_s2 and gray_s3.
// Why the falling edge: in lock every fb edge at the logic lies within a couple of hundred ps of
// clk_ref's rising edge, so the count is sampled half a period away from any fb edge. Between two
// falling edges a locked loop has exactly one fb edge, and fb_delta is 1 at every edge; a cycle
// slip gives 0 or 2, with no sampling ambiguity (the lock detector checks every edge: lock_det).
// fb_delta at a clk_ref rising edge k is the difference of the two counts, mod 16: the fb edges
// between the falling edges before edges k-2 and k-1 (those that gray_s1 took at the falling
// edge k-3/2 and not at k-5/2; a fb edge that coincides with a falling edge counts at the later
// one). It is 3 or less while the reference runs (fb at most 2.3 times the reference); egal_ctrl
// sums it over each counting window (acc).
// Only differences are used, so the count's value is free: rst_n clears the Gray register
// asynchronously (so that simulation starts from a known count) and the synchroniser needs no
// reset. A reference that stops while fb runs on: gray_s1 takes the fb edges of the stop at the
// first falling edge of clk_ref after it, and fb_delta shows them (modulo 16) at the second
// rising edge after that falling edge.
module fb_counter (
    input  logic       fb,
    input  logic       clk_ref,
    input  logic       rst_n,
    output logic [3:0] fb_delta     // clk_ref domain, binary
);
    logic [3:0] gray_fb;             // fb domain
    logic [3:0] gray_s1, gray_s2;    // clk_ref domain synchroniser (s1 on the falling edge)
    logic [3:0] gray_s3;             // gray_s2 one reference cycle earlier
    logic [3:0] bin_fb, bin_next, bin_s2, bin_s3;

    // Gray to binary: b[i] = xor of g[3 .. i]
    function automatic logic [3:0] g2b(input logic [3:0] g);
        return {g[3], ^g[3:2], ^g[3:1], ^g[3:0]};
    endfunction

    assign bin_fb   = g2b(gray_fb);
    assign bin_next = bin_fb + 4'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) gray_fb <= 4'd0;
        else        gray_fb <= bin_next ^ (bin_next >> 1);
    end

    // the synchroniser's first flop on the falling edge (above), the other two on the rising edge
    always_ff @(negedge clk_ref) begin
        gray_s1 <= gray_fb;
    end

    always_ff @(posedge clk_ref) begin
        gray_s2 <= gray_s1;
        gray_s3 <= gray_s2;
    end

    assign bin_s2   = g2b(gray_s2);
    assign bin_s3   = g2b(gray_s3);
    assign fb_delta = bin_s2 - bin_s3;
endmodule

// ---------------------------------------------------------------------------------------------
// band_search: binary search of the band (4 steps) with the DAC at its mid code, then a coarse
// binary search of the DAC code's top NCS = 4 bits in the band found, a split count between that
// band and the next slower one when the coarse search ends near code 0, and a count at a rail code
// when the coarse search ends near a rail; each step by counting fb against clk_ref. On clk_ref
// only (fb is seen through fb_counter's fb_delta, summed by egal_ctrl over the window: acc).
//
// The trial band and code are egal_ctrl's output registers band and dac themselves (the
// sequencer shows them in CAL): this module reads them (band, code) and gives their values after
// this edge (band_d, code_d), which egal_ctrl's output registers take while the sequencer stays
// in CAL. Its own state is step: 0 .. 3 the band's bits 3 .. 0, 4 .. 3 + NCS the code's bits
// DAC_BITS-1 .. LOWB (LOWB = DAC_BITS - NCS = 6), RS = 4 + NCS the rail count, SP = RS + 1 the
// split count, SP + 1 done (4 bits hold them all); retry: the code search under way is the retry
// (below); and vb: the last coarse step's bit, kept through the split and the rail count. They advance only while the sequencer is in CAL (run), and start
// sets step and retry (so they need no reset; vb is set before it is read).
//
// One step: the trial band and code are applied at edge k0 (egal_ctrl's output registers take
// them); at edge k0 + SETTLE (SETTLE = 5) the window's count starts (acc_clr: acc takes that
// edge's fb_delta, the fb edges between the falling edges k0 + 5/2 and k0 + 7/2: fb_counter's
// three flops, the first on the falling edge), so the counted fb edges begin two and a half
// reference cycles after the trial is applied (the DAC and the ring settle within one, and more
// than a full reference cycle of margin follows). At edge k0 + SETTLE + W the count is n = acc,
// fb's edges between the falling edges k0 + 5/2 and k0 + 5/2 + W, W reference periods
// (mod 2^CW); the target is n = W (fb at the reference frequency, the oscillator at N_DIV times
// it). The window timer (timer, egal_ctrl's, shared with the lock detector and the sequencer's
// wait, which are never active in CAL) counts the step from 0; timer_clr starts it again at the
// step's end, which compares with >=: a CAL write that shortens the window past the timer ends
// the step at the next edge, and the count then covers more than the new W reference cycles, so
// that step's comparison is biased to fast = 1 (a band bit kept, a code bit cleared).
//
// What a count tells (the count is whole): fast (n >= W) means more than W - 1 fb periods fit in
// W reference periods, so the trial is faster than the target or slower by less than 1/W; slow
// (n < W) means it is slower, a sound verdict. In codes, a fast verdict at code t puts the target's
// code below t + e(W), e(W) = 1 / (W g) with g the DAC's step relative to the frequency (1.46e-4
// to 1.92e-4 a code in the corner tables, 1.37e-4 in bench logic's synthetic ones): e up to 228,
// 114, 57, 29 codes at W = 32, 64, 128, 256. In a
// binary search a verdict is never undone (every later trial lies on its side), so the result's
// error is e of the step that erred, whichever step that was: each step needs the window of the
// accuracy wanted at the end, and steps finer than that accuracy are wasted. Windows: band steps
// W = 16 << band_win (32 by default: 3.1 %, against some 7 to 9 % from a band's mid code to its
// top), coarse code steps 16 << code_win (64: e = 81 to 114 codes), the rail count 16 << rail_win
// (256: 20 to 29 codes, well within the some 100 codes of a band that 10 % overlap leaves).
// The coarse window must keep e below 127 codes (896 + e < 1023) for the top rail count below to
// see every band whose top code is too slow: 64 is the shortest that does
// (docs/notes/band-search-speed.md).
// The acquisition gears take up the code's error (gear 0 slews from where the search ends, and the
// sequencer does not act on a rail in gear 0, seq.sv).
//   band search: band starts at 1000b; at the step of bit i the trial is the result so far with
//     bit i set; the bit is kept when n >= W (the trial band is fast enough at the mid code;
//     a larger band is slower, so the search ends at the slowest band that is fast enough, and
//     the code search then works below or near the mid code). 4 steps.
//   coarse code search: in that band, code starts at the mid code; at the step of bit j (j =
//     DAC_BITS-1 .. LOWB) the trial is the result with bit j set; the bit is kept when n < W (too
//     slow: more current). The coarse result V (bits below LOWB at 0) is counted slow (or is 0),
//     V + 2^LOWB fast (or is above the top code): the target's code lies between V and
//     V + 2^LOWB + e. The result is V with its low bits END = 111110b, V + 62: within -62 and
//     +2 + e codes of the target's code, never a rail code. NCS steps.
//   split count: within an overlap the search takes the band whose code lies further from a
//     rail. The band steps end in band b, fast at its mid code, whose code search then works at
//     or below the mid code (some +e(32) above it at most): b's code can lie near its bottom rail,
//     never near its top (band 0 aside, where no faster band is), and the only band that can hold
//     the target further from a rail is b + 1 (slow at its mid code, a sound verdict: its code
//     lies above the mid code, near its top rail when b's is near its bottom). So when the coarse
//     search in b (not a retry, b < 15) ends in its two lowest intervals (the coarse bits above
//     LOWB all 0: V = 0 or 64, the target at most 128 + e(64), some 240 codes, above b's bottom),
//     one step of the rail window W counts band b at code 0 for its first W/2 cycles and band
//     b + 1 at the top code for the next W/2 (the trial switches at the edge where the timer
//     reads W/2 + 1, so that each half covers W/2 cycles within a third of a cycle), into one
//     count n. With r0, r1 the two trials' rates over the target's, n - W = (W/2) (r0 - 1) +
//     (W/2) (r1 - 1): its sign is that of b + 1's margin (its top above the target) less b's
//     (the target above b's bottom), the distances of the target from the two rails in
//     frequency (in codes, the DAC's step a code apart, within some 10 % between bands). fast
//     (n >= W): b + 1's margin is at least b's, or b's exceeds it by less than 2 x 5 GHz / W
//     (39 MHz, some 40 to 55 codes, at W = 256): band b + 1 is taken and searched with its top
//     code bit known (as the retry: 3 coarse steps from 768); slow: b's margin is the larger,
//     sure, and b is kept: the coarse result 64 ends at 126, V = 0 goes on to the rail count at
//     code 0. Where b cannot reach the target (its code 0 too fast) and b + 1 can, n >= W
//     always: the split finds that band as the retry after the rail count did, in the same 261
//     cycles. On the synthetic tables at 10 % overlap (benches/band_sweep.py's overlap10 form,
//     the cycle model) the least distance of the final code from a rail went from 22 or 23 codes
//     to 31 (slow, within the count's resolution) and 60 (typical, fast).
//   rail count: two coarse ends leave a rail open, and then the rail code itself is counted with
//     the rail window before the result is taken. Every coarse trial fast (V = 0): the band may be
//     too fast at code 0, so code 0 is counted: fast, a rail at code 0; slow, the target's code
//     lies above 0 and the result is END (62). The coarse bits above LOWB all 1 (V = 960 or 896):
//     a band whose top code is too slow by less than e of the coarse window can count fast at
//     960, so the top code is counted: slow, a rail at the top code (sound); fast, the result is
//     {V's bits, END} (1022 or 958; vb holds V's bit LOWB through the count).
//   retry: the choice by the mid code assumes that each band's bottom lies below the next slower
//     band's mid frequency (some 50 % overlap); the specification promises only 10 %. A target
//     between band b+1's mid frequency and band b's bottom is then reachable in band b+1 above its
//     mid code, while the search takes band b and its code search rails at code 0 (the split
//     count finds b + 1 first now; the retry after a rail at code 0 is kept for a split count
//     that kept b within its resolution, and for the gap between two bands). So when the rail
//     count finds a rail, the adjacent band is tried once with a new code search: after a rail at
//     code 0 the slower band b+1, after a rail at the top code the faster band b-1 (also after a
//     split count that took b + 1). The retry replaces the rail count's result at its end (before
//     done), so the sequencer sees one search that ends once; a retry runs no split count.
//     The retry in b+1 starts with the code's top bit known to be 1: b+1 is exactly the trial of the
//     band search's step for b's lowest clear bit (that bit was cleared because the trial b+1, with
//     the bits below at 0, was counted slow at the mid code), and a slow verdict is sound: b+1 is
//     slower than the target at the mid code and its 5 GHz code lies above it. The retry's first
//     trial is then the mid code with the next bit set, and it takes NCS - 1 coarse steps (its
//     coarse result is the mid code or above: no rail at code 0). Nothing is known of b-1's mid
//     code (b was counted fast at its mid code, which may be wrong by 1/W), so the retry in b-1
//     takes all NCS coarse steps from the mid code. One retry only (the flop retry): a band 15
//     after a rail at 0 or a band 0 after a rail at the top has no neighbour to try, and a retry
//     that rails too ends the search with fail.
//   fail: the search (after its retry, if any) ended at a rail, code 0 (code 0 counted fast with the
//     rail window) or the top code (the top code counted slow): no band brackets the target (every
//     band too fast, every band too slow, or the target in a gap between two bands). It is decoded
//     from the code while done (any other result ends in END's bits: never 0 or the top code).
// Time at the defaults: 4 * (5 + 32) + 4 * (5 + 64) = 424 reference cycles, 1.36 us; a split or
// a rail count adds 5 + 256 = 261 each; band b + 1 after a split 3 * 69 = 207 (with its top count
// 1153 cycles, 3.69 us); a retry in the slower band 207, one in the faster band 4 * 69 = 276. A
// search with the split keeping b, its rail count at code 0, the retry and its rail count at the
// top code: 1414 cycles (4.52 us); the split taking b + 1, its top count, the retry in b with its
// rail count at code 0: 1690 cycles (5.41 us), the longest (both end in fail: a gap).
// start (a pulse) begins a search from any state; done holds from the edge after the last step
// until the next start, with band/code holding the result.
module band_search #(
    parameter int DAC_BITS = 10,
    parameter int CW       = 13
) (
    input  logic                clk_ref,
    input  logic                start,
    input  logic                run,
    input  logic [11:0]         timer,
    input  logic [CW-1:0]       acc,
    input  logic [2:0]          band_win,
    input  logic [2:0]          code_win,
    input  logic [2:0]          rail_win,
    input  logic [3:0]          band,
    input  logic [DAC_BITS-1:0] code,
    output logic [3:0]          band_d,
    output logic [DAC_BITS-1:0] code_d,
    output logic                timer_clr,
    output logic                acc_clr,
    output logic                done,
    output logic                fail
);
    localparam int SETTLE = 5;   // edges from a trial to the count's start (above)
    localparam int NCS    = 4;   // coarse code steps
    localparam int LOWB   = DAC_BITS - NCS;      // the lowest code bit that a coarse step decides
    localparam int RS     = 4 + NCS;             // the rail count's step
    localparam int SP     = RS + 1;              // the split count's step
    localparam int NSTEP  = SP + 1;              // done
    localparam int SB     = $clog2(NSTEP + 1);
    localparam logic [DAC_BITS-1:0] MID = 1 << (DAC_BITS - 1);
    localparam logic [LOWB-1:0]     END = LOWB'((1 << LOWB) - 2);   // the result's low bits (111110b)

    logic [SB-1:0] step;
    logic          retry;       // the code search under way is the retry in an adjacent band
    logic          vb;          // the last coarse step's bit (code bit LOWB), through the rail count

    logic          phase;       // 0: band search, 1: code search (the rail and split counts too)
    logic          rail_step;   // the rail count
    logic          split_step;  // the split count
    logic          split_mid;   // the split count's second trial starts at this edge
    logic          go_split;    // the coarse result in band b's two lowest intervals: the split count
    logic          split_up;    // the split count ends: band b + 1 (its code further from its rail)
    logic          split_dn;    // ... band b
    logic [3:0]    bi;          // band bit under trial
    logic [3:0]    ci;          // code bit under trial (coarse steps)
    logic [11:0]   w;           // window of this step, reference cycles
    logic          fast;        // n >= W (biased to 1 when a CAL write shortened W: above)
    logic          step_end;
    logic          last;        // the last coarse step (bit LOWB) ends at this edge
    logic [NCS-2:0] hi;         // the coarse bits above LOWB
    logic          go_lo;       // ... every coarse trial fast: count code 0
    logic          go_hi;       // ... the coarse bits above LOWB all 1: count the top code
    logic          rail_lo;     // the rail count ends: code 0 counted fast
    logic          rail_hi;     // the rail count ends: the top code counted slow
    logic          to_slower;   // a rail at code 0: retry in band + 1
    logic          to_faster;   // a rail at the top code: retry in band - 1
    assign done      = (step == SB'(NSTEP));
    assign phase     = (step >= SB'(4));
    assign rail_step = (step == SB'(RS));
    assign split_step = (step == SB'(SP));
    assign bi        = 4'(3 - step);
    assign ci        = 4'(DAC_BITS + 3 - step);
    assign w         = (rail_step || split_step) ? (12'd16 << rail_win) :
                       phase ? (12'd16 << code_win) : (12'd16 << band_win);
    assign fast      = (acc >= CW'(w));
    assign step_end  = run && !done && (timer >= 12'(SETTLE - 1) + w);
    assign acc_clr   = run && !done && (timer == 12'(SETTLE - 1));
    assign timer_clr = step_end;
    assign fail      = done && ((code == '0) || (code == '1));
    assign hi        = code[DAC_BITS-1:LOWB+1];
    assign last      = step_end && (step == SB'(RS - 1));
    assign go_split  = last && (hi == '0) && !retry && (band != 4'd15);
    assign go_lo     = last && fast && (hi == '0) && !go_split;
    assign go_hi     = last && (hi == '1);
    assign split_mid = run && split_step && (timer == (12'd8 << rail_win) + 12'd1);
    assign split_up  = step_end && split_step && fast;
    assign split_dn  = step_end && split_step && !fast;
    // in the rail count the trial is code 0 or the top code (bit 0 tells which)
    assign rail_lo   = step_end && rail_step && !code[0] && fast;
    assign rail_hi   = step_end && rail_step && code[0] && !fast;
    assign to_slower = rail_lo && !retry && (band != 4'd15);
    assign to_faster = rail_hi && !retry && (band != 4'd0);

    always_comb begin
        band_d = band;
        code_d = code;
        if (start) begin
            band_d = 4'd8;
            code_d = MID;
        end else if (split_mid) begin
            band_d = band + 4'd1;                      // the split's second half: b + 1 at the top code
            code_d = '1;
        end else if (step_end) begin
            if (!phase) begin
                band_d[bi] = fast;
                if (bi != 4'd0) band_d[bi - 4'd1] = 1'b1;
                else            code_d = MID;
            end else if (to_slower) begin
                band_d = band + 4'd1;                  // the top bit known (above): 11000..0b
                code_d = MID | (MID >> 1);
            end else if (to_faster) begin
                band_d = band - 4'd1;
                code_d = MID;
            end else if (split_up) begin
                code_d = MID | (MID >> 1);             // band b + 1 (held), its top bit known (above)
            end else if (split_dn) begin
                band_d = band - 4'd1;                  // band b again
                code_d = vb ? {{(NCS-1){1'b0}}, 1'b1, END} : '0;   // the coarse result 64, or count code 0
            end else if (rail_step) begin
                if (!rail_lo && !rail_hi) code_d = {hi, vb, END};   // no rail: the coarse result
            end else if (go_split) begin
                code_d = '0;                           // the split count: band b at code 0 first
            end else if (go_lo) begin
                code_d = '0;                           // count code 0
            end else if (go_hi) begin
                code_d = '1;                           // count the top code
            end else if (last) begin
                code_d = {hi, ~fast, END};
            end else begin
                code_d[ci] = ~fast;
                code_d[ci - 4'd1] = 1'b1;
            end
        end
    end

    always_ff @(posedge clk_ref) begin
        if (last) vb <= ~fast;
        if (start) begin
            step  <= '0;
            retry <= 1'b0;
        end else if (to_slower) begin
            step  <= SB'(5);                           // the code's bit DAC_BITS-2 next
            retry <= 1'b1;
        end else if (to_faster) begin
            step  <= SB'(4);                           // every coarse bit again
            retry <= 1'b1;
        end else if (go_split) begin
            step  <= SB'(SP);
        end else if (split_up) begin
            step  <= SB'(5);                           // band b + 1: the code's bit DAC_BITS-2 next
        end else if (split_dn) begin
            step  <= vb ? SB'(NSTEP) : SB'(RS);        // the result 126: done; or count code 0
        end else if ((last && !go_lo && !go_hi) || (step_end && rail_step)) begin
            step  <= SB'(NSTEP);                       // no rail open, or the rail count's end: done
        end else if (step_end) begin
            step  <= step + 1'b1;
        end
    end
endmodule
