`timescale 1ps/1ps
// fb_counter and band_search: calibration by counting, as in "Integration Techniques of Phase
// Locked Loops for SoCs in Fine Design-Rule Process", section 4.3.7 (the divider's output is
// counted and compared with the reference).
//
// ---------------------------------------------------------------------------------------------
// fb_counter: the ONLY logic of EGAL clocked by fb. A CW-bit binary counter of fb's rising edges
// and its Gray-coded copy are registered on fb; the Gray copy is synchronised into clk_ref by two
// flops and converted back to binary there (combinational, after the second flop).
// Gray code: consecutive counts differ in one bit, and fb's edges are some 1.4 ns apart or more
// (fb is at most about 2.3 times the reference at the fastest band), so when clk_ref samples the
// Gray register at most one bit is in transition: the first flop settles to the count before or
// after that fb edge, never to a mixture, and the second flop gives the first one a full
// reference cycle to leave a metastable state. The count wraps at 2^CW and only differences are
// used (mod 2^CW), so the counter needs no reset release of its own: rst_n clears it
// asynchronously and it counts from the first fb edge after release.
// fb_cnt at a clk_ref edge k is the number of fb edges up to the clk_ref edge k-2 (two flops of
// synchronisation; a fb edge that coincides with a clk_ref edge counts at the later one).
module fb_counter #(
    parameter int CW = 13
) (
    input  logic          fb,
    input  logic          clk_ref,
    input  logic          rst_n,
    output logic [CW-1:0] fb_cnt     // clk_ref domain, binary
);
    logic [CW-1:0] bin_fb, gray_fb;        // fb domain
    logic [CW-1:0] gray_s1, gray_s2;       // clk_ref domain synchroniser
    logic [CW-1:0] bin_next;
    assign bin_next = bin_fb + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            bin_fb  <= '0;
            gray_fb <= '0;
        end else begin
            bin_fb  <= bin_next;
            gray_fb <= bin_next ^ (bin_next >> 1);
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_s1 <= '0;
            gray_s2 <= '0;
        end else begin
            gray_s1 <= gray_fb;
            gray_s2 <= gray_s1;
        end
    end

    // Gray to binary: b[i] = xor of g[CW-1 .. i]
    for (genvar i = 0; i < CW; i++) begin : g_bin
        assign fb_cnt[i] = ^(gray_s2 >> i);
    end
endmodule

// ---------------------------------------------------------------------------------------------
// band_search: binary search of the band (BAND_BITS = 4 steps) with the DAC at its mid code,
// then a binary search of the DAC code (DAC_BITS steps) in the band found, each step by counting
// fb against clk_ref. On clk_ref only (fb is seen through fb_cnt).
//
// One step: the trial band and code are applied; after SETTLE = 4 reference cycles (the DAC and
// the ring settle within one) fb_cnt is taken (c0); W reference cycles later the count is
// n = fb_cnt - c0 (mod 2^CW), fb's edges in W reference periods; the target is n = W
// (fb at the reference frequency, the oscillator at N_DIV times it). The count is whole, so one
// step resolves the frequency to 1/W (band steps W = 16 << band_win, 64 by default: 1.6%, against
// bands some 10% apart; code steps W = 16 << code_win, 256 by default: 0.4%, under 3 codes).
//   band search: band starts at 1000b; at the step of bit i the trial is the result so far with
//     bit i set; the bit is kept when n >= W (the trial band is fast enough at the mid code;
//     a larger band is slower, so the search ends at the slowest band that is fast enough, and
//     the code search then works below or near the mid code). 4 steps.
//   code search: in that band, code starts at the mid code; at the step of bit j the trial is the
//     result with bit j set; the bit is kept when n < W (still too slow: more current).
//     The result is the largest code found too slow, the code above it fast enough. DAC_BITS steps.
//   fail: the code search ended at the top code (too slow at the top code of the band: every band
//     is too slow) or at code 0 (code 1 was already fast enough: every band is too fast); no band
//     brackets the target. fail stays set until the next start.
// Time at the defaults: 4 * (4 + 64) + 8 * (4 + 256) = 2352 reference cycles, 7.5 us.
// start (a pulse) begins a search from any state; done is a one-cycle pulse at the end, with
// band/code holding the result.
module band_search #(
    parameter int DAC_BITS = 8,
    parameter int CW       = 13
) (
    input  logic                clk_ref,
    input  logic                rst_n,
    input  logic                start,
    input  logic [CW-1:0]       fb_cnt,
    input  logic [2:0]          band_win,
    input  logic [2:0]          code_win,
    output logic [3:0]          band,
    output logic [DAC_BITS-1:0] code,
    output logic                busy,
    output logic                done,
    output logic                fail
);
    localparam int SETTLE = 4;
    localparam logic [DAC_BITS-1:0] MID = 1 << (DAC_BITS - 1);

    logic          phase;       // 0: band search, 1: code search
    logic [3:0]    idx;         // bit under trial
    logic [11:0]   timer;
    logic [CW-1:0] c0;

    logic [11:0]   w;           // window of this step, reference cycles
    logic [CW-1:0] n;           // fb edges counted in the window
    logic          fast;        // n >= W
    assign w    = phase ? (12'd16 << code_win) : (12'd16 << band_win);
    assign n    = fb_cnt - c0;
    assign fast = (n >= CW'(w));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band  <= 4'd8;
            code  <= MID;
            busy  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
            phase <= 1'b0;
            idx   <= 4'd3;
            timer <= '0;
            c0    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                band  <= 4'd8;
                code  <= MID;
                busy  <= 1'b1;
                fail  <= 1'b0;
                phase <= 1'b0;
                idx   <= 4'd3;
                timer <= '0;
            end else if (busy) begin
                timer <= timer + 12'd1;
                if (timer == 12'(SETTLE - 1)) c0 <= fb_cnt;
                if (timer == 12'(SETTLE - 1) + w) begin
                    timer <= '0;
                    if (!phase) begin
                        band[idx] <= fast;
                        if (idx != 4'd0) begin
                            band[idx - 4'd1] <= 1'b1;
                            idx <= idx - 4'd1;
                        end else begin
                            phase <= 1'b1;
                            idx   <= 4'(DAC_BITS - 1);
                            code  <= MID;
                        end
                    end else begin
                        code[idx] <= ~fast;
                        if (idx != 4'd0) begin
                            code[idx - 4'd1] <= 1'b1;
                            idx <= idx - 4'd1;
                        end else begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            // the final code: bits above 0 as found, bit 0 = ~fast
                            fail <= ((code[DAC_BITS-1:1] == '0) && fast) ||
                                    ((code[DAC_BITS-1:1] == '1) && !fast);
                        end
                    end
                end
            end
        end
    end
endmodule
