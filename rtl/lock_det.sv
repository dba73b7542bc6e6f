`timescale 1ps/1ps
// lock_det: lock and loss of lock of EGAL, on clk_ref; asynchronous active-low reset rst_n.
//
// Two tests, both needed for lock:
//   1. a counted frequency error: over windows of W = 16 << lock_win reference cycles (256 by
//      default) the fb edges counted (fb_cnt, from fb_counter) must be W within ferr_tol
//      (1 by default: one count in 256 is 0.4%, but a locked loop counts W exactly or W +- 1
//      from the sampling of an edge close to the reference's);
//   2. alternating decisions: no run of equal decisions longer than run_max (254 by default, the
//      largest that still checks, as run saturates at 255: with the 10-bit DAC the tracking gear
//      slews only 0.2 to 0.3 ps a decision, and a 0.9 ps a cycle random walk of the ring at the
//      slow corner made runs of over 224 in the cycle model; docs/notes/logic-gains.md).
// A window is good when both held all through it. lock asserts at the end of the lock_n-th good
// window in a row (2 by default: 512 cycles, 1.6 us, after the detector is enabled).
// Loss of lock, while locked: a run longer than run_max (at once), or a window whose count is
// off by more than ferr_tol (at its end). lol_event is a one-cycle pulse then, and lock drops.
// A reference that stops and restarts is seen at the first window end after the restart: fb
// kept running, so the count holds every fb edge of the stop.
// en = 0 clears everything (the sequencer enables the detector in the tracking gear); the first
// enabled edge takes fb_cnt as the start of the first window.
module lock_det #(
    parameter int CW = 13
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          en,
    input  logic          early,
    input  logic [CW-1:0] fb_cnt,
    input  logic [2:0]    lock_win,
    input  logic [7:0]    run_max,
    input  logic [3:0]    lock_n,
    input  logic [3:0]    ferr_tol,
    output logic          lock,
    output logic          lol_event
);
    logic          started;
    logic [11:0]   wcnt;
    logic [CW-1:0] c0;
    logic [7:0]    run;        // length of the current run of equal decisions (saturates)
    logic          prev_early, have_prev;
    logic          run_bad;    // a long run was seen in this window
    logic [3:0]    good;       // good windows in a row (saturates)

    logic [11:0]   wlen;
    logic [CW-1:0] n, ferr_abs;
    logic [7:0]    run_next;
    logic          long_run, win_end, count_ok, win_good;
    assign wlen     = (12'd16 << lock_win) - 12'd1;
    assign n        = fb_cnt - c0;
    assign ferr_abs = (n >= CW'(wlen + 12'd1)) ? (n - CW'(wlen + 12'd1)) : (CW'(wlen + 12'd1) - n);
    assign run_next = (have_prev && early == prev_early) ? ((run == 8'hFF) ? run : run + 8'd1) : 8'd1;
    assign long_run = (run_next > run_max);
    assign win_end  = (wcnt == wlen);
    assign count_ok = (ferr_abs <= CW'(ferr_tol));
    assign win_good = count_ok && !run_bad && !long_run;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0; wcnt <= '0; c0 <= '0; run <= '0; prev_early <= 1'b0;
            have_prev <= 1'b0; run_bad <= 1'b0; good <= '0; lock <= 1'b0; lol_event <= 1'b0;
        end else if (!en) begin
            started <= 1'b0; wcnt <= '0; run <= '0; have_prev <= 1'b0; run_bad <= 1'b0;
            good <= '0; lock <= 1'b0; lol_event <= 1'b0;
        end else if (!started) begin
            started <= 1'b1; c0 <= fb_cnt; wcnt <= '0; lol_event <= 1'b0;
            run <= 8'd1; prev_early <= early; have_prev <= 1'b1;
        end else begin
            run        <= run_next;
            prev_early <= early;
            have_prev  <= 1'b1;
            lol_event  <= 1'b0;
            if (win_end) begin
                wcnt    <= '0;
                c0      <= fb_cnt;
                run_bad <= 1'b0;
                if (win_good) begin
                    if (good != 4'hF) good <= good + 4'd1;
                    if ({1'b0, good} + 5'd1 >= {1'b0, lock_n}) lock <= 1'b1;
                end else begin
                    good <= '0;
                    if (lock) lol_event <= 1'b1;
                    lock <= 1'b0;
                end
            end else begin
                wcnt <= wcnt + 12'd1;
                if (long_run) begin
                    run_bad <= 1'b1;
                    good    <= '0;
                    if (lock) lol_event <= 1'b1;
                    lock    <= 1'b0;
                end
            end
        end
    end
endmodule
