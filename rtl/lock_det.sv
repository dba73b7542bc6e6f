`timescale 1ps/1ps
// lock_det: lock and loss of lock of EGAL, on clk_ref; asynchronous active-low reset rst_n.
//
// Three tests, all needed for lock:
//   1. no cycle slip: fb_delta (fb_counter's count of the fb edges between two falling edges of
//      clk_ref) is 1 at every edge. In lock every fb edge lies within a couple of hundred ps of
//      clk_ref's rising edge, half a period away from the falling edges where the count is
//      sampled, so a locked loop counts exactly 1 at every edge and a slip counts 0 or 2;
//   2. a counted frequency error: over windows of W = 16 << lock_win reference cycles (256 by
//      default) the fb edges counted (acc, egal_ctrl's sum of fb_delta over the window) must be W
//      within ferr_tol (0 by default: with test 1 a window counts W exactly, so the count is
//      off only when a CAL write shortened the window, below);
//   3. alternating decisions: no run of equal decisions longer than run_max (254 by default, the
//      largest that still checks, as run saturates at 255: with the 10-bit DAC the tracking gear
//      slews only 0.2 to 0.3 ps a decision, and a 0.9 ps a cycle random walk of the ring at the
//      slow corner made runs of over 224 in the cycle model: the note on the logic's gains).
// An event is a slip (at the edge where it is seen), a window whose count is off (at its end),
// and, once lock is 1, a run longer than run_max (at the edge where it is seen): lol_event is a
// one-cycle pulse after it, lock drops at that edge (lock = 0 after it), and the window in
// progress is marked bad. A slip is an event WHATEVER lock reads: a slipping loop never reads
// locked.
// Before lock (lock = 0) a run longer than run_max is no event: it marks the window in progress
// bad (so lock waits: the window is not good), and run_event, a one-cycle pulse after each edge
// at which such a run is seen (as lol_event), tells the sequencer, which judges it (seq.sv: the
// filter returns to gear 2 unless the loop already came back there from a long run at about the
// same code). The tracking gear settling toward a large step of a real die's DAC needs such runs:
// its integral step is 7/4096 code a decision, and across the binary DAC's steps under the stated
// mismatch (a die's step of +5.3 or +32 LSB at a carry, and steps that go down) the tracking gear
// took runs of up to some 1300 decisions before lock in the cycle model (egal.dice's stress, the
// note on the logic on a real die). After lock a long run is still an event: a drift beyond the
// tracking gear's slew is seen before it slips (the note "Logic: lock means lock").
// A window is good when nothing marked it (no event and no long run before lock) and its count is
// within ferr_tol. lock asserts at the end of the lock_n-th good window in a row (2 by default:
// 512 cycles, 1.6 us, after the detector is enabled; lock_n = 0 acts as 1).
// Bounded time in the tracking gear: the windows that end without lock are counted from the
// enable (nwin), and the (lock_n + TRACK_EXTRA)-th of them (TRACK_EXTRA = 6; lock_n = 0 as 1) is
// an event (at its end, where lock does not assert), whatever marked the windows; every other
// event raises lol_event too, and the sequencer then leaves TRACK for acquisition at the next
// edge (seq.sv), as it may for a run_event. So from the edge at which the sequencer enters TRACK
// (the detector is enabled from the next edge, which starts the first window) either lock asserts
// at the end of a window, or lol_event rises by the end of the (lock_n + TRACK_EXTRA)-th window,
// (lock_n + TRACK_EXTRA) * W + 1 edges later, and the sequencer leaves TRACK one edge after it:
// TRACK lasts at most (lock_n + TRACK_EXTRA) * W + 2 edges without lock (2050 edges, 6.56 us, at
// the defaults; with W = 64 and lock_n = 3, 578).
// A reference that stops and restarts is seen as a slip two rising edges after the first falling
// edge that follows the restart: fb kept running, so fb_delta holds the fb edges of the stop
// (modulo 16, fb_counter's width). A stop whose fb edges come to 1 modulo 16 reads no slip there;
// the phase after the restart is then a new one, which the tracking gear slews only by long runs
// of equal decisions, and the run test sees those.
// en = 0 clears everything (the sequencer enables the detector in the tracking gear); the first
// enabled edge (run = 0: run is 1 or more once started) starts the first window. The slip test
// judges every enabled edge, the first too (its fb_delta is the first of the first window's
// count); the run test judges the edges after it (the first has no run yet).
// The window is counted by egal_ctrl's window timer (timer; the band search and the sequencer's
// wait use it while the detector is off): timer_clr and acc_clr start a window at this edge
// (timer from 0, acc from this edge's fb_delta). The window's end compares with >=: a CAL write
// that shortens the window past the timer ends it at the next edge, and the count then covers
// more than the new W cycles: it is biased high, and the window is judged off unless the excess
// is within ferr_tol (an event).
// The windows follow one another with no gap, so fb_counter's latency (fb_delta at rising edge k
// counts the fb edges between the falling edges k-5/2 and k-3/2) only shifts each window's count
// by the same cycles, and each edge's fb_delta is judged at the edge where it arrives.
// The previous decision is the filter's
// (prev_early: the detector runs only in states where the filter decides at every edge).
module lock_det #(
    parameter int CW = 13
) (
    input  logic          clk_ref,
    input  logic          rst_n,
    input  logic          en,
    input  logic          early,
    input  logic          prev_early,
    input  logic [3:0]    fb_delta,
    input  logic [11:0]   timer,
    input  logic [CW-1:0] acc,
    input  logic [2:0]    lock_win,
    input  logic [7:0]    run_max,
    input  logic [3:0]    lock_n,
    input  logic [3:0]    ferr_tol,
    output logic          timer_clr,
    output logic          acc_clr,
    output logic          lock,
    output logic          lol_event,
    output logic          run_event
);
    localparam int TRACK_EXTRA = 6;   // windows without lock beyond lock_n that TRACK may last (above)

    logic [7:0]    run;        // length of the current run of equal decisions (saturates); 0: off
    logic          bad;        // an event or a long run before lock was seen in this window
    logic [3:0]    good;       // good windows in a row (saturates)
    logic [4:0]    nwin;       // windows ended without lock since the enable (saturates)

    logic          started;
    logic [11:0]   wlen;
    logic [CW-1:0] wn, ferr_abs;
    logic [7:0]    run_next, run_inc;
    logic          same, long_inc, long_one;
    logic          slip, long_run, win_end, count_ok, event_now, win_good;
    logic          base, mark, locks, timeout, run_now;
    logic [4:0]    lock_n1;
    assign started   = (run != 8'd0);
    assign wlen      = (12'd16 << lock_win) - 12'd1;
    assign wn        = CW'(wlen + 12'd1);
    assign ferr_abs  = (acc >= wn) ? (acc - wn) : (wn - acc);
    // early (egal_ctrl's capture flop, taken at the falling edge) only selects: the run's next
    // length and its compare with run_max are worked out from registers for both outcomes, so that
    // the capture flop's path to this block's flops is a select and a few gates (constraint.sdc
    // bounds it; the compare after the choice made that path some 600 ps at the slow corner)
    assign same      = ~(early ^ prev_early);
    assign run_inc   = (run == 8'hFF) ? run : run + 8'd1;
    assign long_inc  = (run_inc > run_max);
    assign long_one  = (run_max == 8'd0);      // a run of 1 against run_max
    assign run_next  = same ? run_inc : 8'd1;
    assign slip      = (fb_delta != 4'd1);
    assign long_run  = same ? long_inc : long_one;
    assign win_end   = (timer >= wlen);
    assign count_ok  = (ferr_abs <= CW'(ferr_tol));
    // a slip and a count off are events whatever lock reads; a long run is one once lock is 1, and
    // before lock it marks the window (mark) and is reported as run_event
    assign base      = slip || (started && ((long_run && lock) || (win_end && !count_ok)));
    assign mark      = base || (started && long_run);
    assign win_good  = !mark && !bad;
    assign locks     = started && win_end && win_good && (lock || ({1'b0, good} + 5'd1 >= {1'b0, lock_n}));
    assign lock_n1   = (lock_n == 4'd0) ? 5'd1 : {1'b0, lock_n};
    assign timeout   = started && win_end && !lock && !locks &&
                       ({1'b0, nwin} + 6'd1 >= {1'b0, lock_n1} + 6'(TRACK_EXTRA));
    assign event_now = en && (base || timeout);
    assign run_now   = en && started && long_run && !lock && !event_now;
    assign timer_clr = en && (!started || win_end);
    assign acc_clr   = timer_clr;

    // lock is an output: reset; the rest is cleared while en = 0 (from reset on, the sequencer
    // is idle), before the detector is first enabled
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)                    lock <= 1'b0;
        else if (!en || event_now)     lock <= 1'b0;
        else if (started && win_end)   lock <= locks;
    end

    always_ff @(posedge clk_ref) begin
        if (!en) begin
            run <= '0; bad <= 1'b0; good <= '0; lol_event <= 1'b0; run_event <= 1'b0; nwin <= '0;
        end else if (!started) begin
            run <= 8'd1; lol_event <= event_now; bad <= event_now; run_event <= 1'b0;
        end else begin
            run       <= run_next;
            lol_event <= event_now;
            run_event <= run_now;
            if (win_end) begin
                // the next window starts here; a mark at this edge marks it bad as well
                bad <= mark;
                if (win_good) begin
                    if (good != 4'hF) good <= good + 4'd1;
                end else begin
                    good <= '0;
                end
                if (!lock && nwin != 5'h1F) nwin <= nwin + 5'd1;
            end else if (mark) begin
                bad  <= 1'b1;
                good <= '0;
            end
        end
    end
endmodule
