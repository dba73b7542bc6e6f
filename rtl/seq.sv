`timescale 1ps/1ps
// seq: start-up sequencer of EGAL, on clk_ref; rst_n is the core's reset (asynchronous
// assertion, released two clk_ref edges after egal_ctrl's rst_n rises).
//
// States (state, also in register STATUS[12:10])
//   7 BIAS   after reset only, the first state: the idac's fast start (egal_ctrl's output bias_fast
//            is high in reset and in BIAS, and shorts the idac's reference filter resistor:
//            blocks/idac.sp). It lasts 32 << BIAS[2:0] reference cycles (register BIAS, default
//            2048 cycles, 6.55 us) counted by the window timer from the core's release (a register
//            write does not restart it), then -> IDLE; a start ends it at once as it ends any state.
//            The outputs show PRESET's band and code, as in IDLE; writes are taken.
//   0 IDLE   after BIAS only: the SoC's programming window (the outputs show PRESET's band and
//            code). It ends at a start (register CTRL bit 5, below), or when WAIT = 8 reference
//            cycles have passed with no register write (each write starts the wait again): a
//            cold start from power-up needs no write at all. At its end, in the mode of
//            CTRL.mode_preset: 1: the band and the filter's integrator take PRESET -> ACQ;
//            0: the band search starts -> CAL
//   1 CAL    band and code search by counting (band_search); at its end the band and the
//            integrator take its result: -> ACQ, or -> FAIL when it reports fail
//   2 ACQ    the filter runs in its acquisition gears 0..2; -> TRACK when it reaches gear 3
//            (or at once when the gear is forced by register); -> CAL (search again) when the
//            integrator sits at a rail in gear 1 or 2 (the band cannot reach the target), or
//            at a cycle slip (slip: fb_delta != 1; acted on at the edge after the one that judges
//            it, slip_q) once ACQ has lasted ACQ_MAX = 2048 edges (6.6 us; acq_late holds that it
//            has). A rail in gear 0 is not acted on: gear 0
//            slews the phase step of the start, and near a band's end (at the specification's
//            10 % overlap a target in an overlap lies within some 15 % of the codes from a rail
//            in either band) its integrator can touch the rail for tens of edges while the band
//            holds the target; the code search is coarse (four steps of 64 cycles: its result lies
//            within -62 and some +110 codes of the 5 GHz code, band_search.sv), and gear 0 slews
//            the rest. A target that the band truly cannot reach keeps the filter slipping cycles:
//            in ACQ the first slip after ACQ_MAX ends it, and where the slips' beat lets the gears
//            shift up to TRACK, the fourth loss of lock there does (below).
//            The time limit does not act while the loop holds the phase: with no slip every fb
//            edge stays between two falling edges of clk_ref, the phase error within half a
//            reference period (1.6 ns), and ACQ goes on. A ramp of the ring beyond the tracking
//            gear's slew (the ring 1 % in 10 us: some ten times it) keeps the filter in gear 2,
//            which follows it within some 0.6 ns in the cycle model, for as long as it lasts;
//            the band search started in mid-ramp slipped 12 to 34 cycles a run there, and some
//            runs ended in another band (benches/ramp_sweep.py; the note on the logic on a real
//            die).
//   3 TRACK  tracking gear; lock_det enabled; -> DONE at lock when skip_trim or the trim is
//            already done and no search is running, else -> TRIM (the trim search starts unless
//            it is still running); a loss of lock before lock -> ACQ as below, so TRACK lasts at
//            most lock_n + 6 windows and two edges without lock (lock_det). A run longer than
//            run_max before lock (lock_det's run_event) -> ACQ with the filter in gear 2 (ret,
//            the integrator kept; lol is not set: no lock was lost), unless the loop already
//            came back to gear 2 that way since the filter's last load or return to gear 0 with
//            its integrator within RET_M = 2 codes of its code now (ret_seen, ret_code; judged an
//            edge before, ret_near_q): then
//            TRACK goes on and the window waits (lock_det). The first such run may be a ramp of
//            the ring that the tracking gear cannot follow: it slips some 560 to 610 decisions
//            into a run at ten times the tracking gear's slew, which gear 2 follows. A run again
//            at the same code after gear 2 settled there again is the tracking gear settling
//            toward its own point across a large step of a real die's DAC (gear 2's larger
//            proportional step settles elsewhere on such a step): it needs runs of up to some
//            1300 decisions, and TRACK lets it run within its bound. A ramp moves the
//            integrator on: at ten times the slew some 5 codes between two such runs (gear 2
//            settles within two of its 32-decision windows, and the run reaches run_max 255
//            decisions after the handover).
//   4 TRIM   duty trim search (dcc_search) with the loop tracking; -> DONE when it is done
//   5 DONE   tracking, locked, trimmed
// Re-trim (retrim: register DCC written with bit 5, a pulse the edge after the write): in TRACK,
// TRIM and DONE the trim search starts again from its centre at this edge (dcc_start), the
// filter and the lock detector running on: DONE -> TRIM, and TRIM -> DONE when the new search
// ends (dcc_done is 0 from the edge after the start until then); in TRACK the search runs and
// lock leads to TRIM. skip_trim does not stop it (skip_trim spares the trim after lock; a re-trim
// is a request). A loss of lock at the same edge is acted on as always (the search, started, runs
// on through ACQ as a search under way does). In IDLE, CAL, ACQ and FAIL a re-trim is dropped (the
// SoC writes it with STATUS showing TRACK, TRIM or DONE); it cannot come with a start (both are
// register writes, and the port takes one an edge).
//   6 FAIL   calibration cannot succeed (cal_fail = 1: cal_fail is this state); stays until
//            reset or a start
// Loss of lock (lol_event from lock_det, in TRACK, TRIM or DONE, before lock as after it: a slip,
// a count off, TRACK's bound, or after lock a long run): lol = 1, and back to ACQ (gear 0, the
// integrator kept), or to CAL when the integrator sits at a rail, or when it is the fourth loss
// (PRELOCK_LOSSES) with no lock since the filter's last load (locked_once, n_loss; not while the
// gear is forced). A target beyond the band's reach makes gear 0 slip cycles, but the slipping
// phase turns the detector's decisions into runs of some half the beat period, a limit cycle
// that gear 0 can take as its period and shift on: such a loop went on ACQ -> TRACK -> slip ->
// ACQ with its integrator far from a rail, every return restarting ACQ's count, and never
// searched again (bench logic's case acq_unreachable, in the cycle model of the logic before).
// lol is sticky: it stays 1 through relocks until reset, a start, or a write of register STATUS
// with bit 3 set (lol_clr, write one to clear: the register port has no read strobe, so the SoC
// clears it with a write after it has read it). A lol_event taken at the same edge as a clear
// write sets lol (the set wins); a start at the same edge as a lol_event clears it (the start
// leaves the state at that edge, and the event is not acted on).
// start (register CTRL bit 5, a pulse the edge after its write) leaves any state at this edge
// as IDLE's end does (-> ACQ with the presets, or -> CAL), and clears lol and cal_fail. A
// preset start written at edge k is acted on at edge k + 1; the filter's first decision is
// taken at edge k + 2.
//
// BIAS, the IDLE wait and the stay in ACQ are counted by egal_ctrl's window timer (timer: 0 when the
// core leaves reset, one more at each edge, cleared at the end of BIAS, at each register write while
// idle and at each entry to ACQ; band_search and lock_det use the same timer in CAL and in the tracking
// states); timer_clr clears it at this edge. The timer wraps at 4096; acq_late keeps that ACQ_MAX edges
// have passed in this stay (set at its edge 2047, cleared when ACQ is left or entered again).
module seq (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        retrim,       // DCC written with bit 5 (a pulse): the trim search again
    input  logic        reg_write,    // a register write at this edge
    input  logic        mode_preset,
    input  logic        skip_trim,
    input  logic        gear_force_en,
    input  logic        bs_done,
    input  logic        bs_fail,
    input  logic [1:0]  gear,
    input  logic        rail,
    input  logic        lock,
    input  logic        lol_event,
    input  logic        run_event,    // lock_det: a run longer than run_max before lock
    input  logic        slip,         // fb_delta != 1 at this edge
    input  logic [9:0]  integ_code,   // the filter's integrator, its whole codes
    input  logic        lol_clr,      // a write of STATUS with bit 3 set at this edge
    input  logic        dcc_busy,
    input  logic        dcc_done,
    input  logic [11:0] timer,
    input  logic [2:0]  bias_win,     // register BIAS[2:0]: BIAS lasts 32 << bias_win cycles
    output logic [2:0]  state,
    output logic [2:0]  state_next,
    output logic        bs_start,     // the band search starts at this edge
    output logic        load_preset,  // band and integrator take the presets at this edge
    output logic        load_search,  // band and integrator take the search result at this edge
    output logic        pi_en,        // the filter decides at this edge
    output logic        gear_rst,     // the filter returns to gear 0 at this edge
    output logic        gear_ret,     // the filter returns to gear 2 at this edge (a long run before lock)
    output logic        ld_en,        // lock detector enabled
    output logic        dcc_start,    // the trim search starts at this edge
    output logic        timer_clr,    // the window timer restarts at this edge (IDLE's wait, CAL, ACQ)
    output logic        cal_fail,
    output logic        lol
);
    // The pulses are decoded from the state and the inputs (not registered), so that each takes
    // effect at the same edge as the state change it belongs to: the outputs never show a
    // block that has not been loaded yet.
    localparam logic [2:0] S_IDLE = 3'd0, S_CAL = 3'd1, S_ACQ = 3'd2, S_TRACK = 3'd3,
                           S_TRIM = 3'd4, S_DONE = 3'd5, S_FAIL = 3'd6, S_BIAS = 3'd7;
    localparam int WAIT = 8;
    localparam int ACQ_MAX = 2048;   // edges in ACQ after which a slip ends it (above)
    localparam int RET_M = 2;        // codes: a long run before lock this near the last return's code runs on

    logic wait_end, acq_end, locked_state, lol_take, bias_end;
    logic acq_late;                  // ACQ_MAX edges have passed in this stay in ACQ
    logic ret_seen;                  // a return to gear 2 since the filter's last load or return to gear 0
    logic [9:0] ret_code;            // the integrator's code at that return
    logic ret_near, ret_near_q, slip_q;
    logic [10:0] ret_diff;
    logic locked_once;               // lock seen since the filter's last load
    logic [1:0] n_loss;              // losses of lock since that load, while locked_once = 0
    logic loss_cal;
    localparam logic [1:0] PRELOCK_LOSSES_M1 = 2'd3;   // the fourth loss before any lock: CAL
    logic [12:0] bias_len;

    assign bias_len     = 13'd32 << bias_win;
    assign bias_end     = (state == S_BIAS) && ({1'b0, timer} >= bias_len - 13'd1);

    assign wait_end     = (state == S_IDLE) && (timer >= 12'(WAIT - 1));
    assign locked_state = (state == S_TRACK) || (state == S_TRIM) || (state == S_DONE);
    assign lol_take     = locked_state && lol_event && !start;
    assign pi_en        = (state == S_ACQ) || locked_state;
    assign ld_en        = locked_state;
    assign cal_fail     = (state == S_FAIL);
    // slip and ret_near are taken into flops (slip_q, ret_near_q) and acted on an edge later: the
    // count's decode and the integrator's difference stay off the paths into state_next, which
    // selects the output registers' next values
    assign acq_end      = (state == S_ACQ) && (acq_late || (timer >= 12'(ACQ_MAX - 1))) && slip_q;
    assign ret_diff     = {1'b0, integ_code} - {1'b0, ret_code};
    assign ret_near     = ret_seen && (ret_diff[10] ? (ret_diff >= -11'(RET_M)) : (ret_diff <= 11'(RET_M)));
    assign loss_cal     = !locked_once && !gear_force_en && (n_loss == PRELOCK_LOSSES_M1);
    // the timer also restarts at each entry to ACQ (a load, a loss of lock's gear reset, a long
    // run's return to gear 2), where it counts the stay in ACQ
    assign timer_clr    = bs_start || ((state == S_IDLE) && reg_write) || load_preset ||
                          load_search || gear_rst || gear_ret || bias_end;

    always_comb begin
        state_next  = state;
        bs_start    = 1'b0;
        load_preset = 1'b0;
        load_search = 1'b0;
        gear_rst    = 1'b0;
        gear_ret    = 1'b0;
        dcc_start   = 1'b0;
        if (start || wait_end) begin
            if (mode_preset) begin load_preset = 1'b1; state_next = S_ACQ; end
            else             begin bs_start    = 1'b1; state_next = S_CAL; end
        end else begin
            case (state)
                S_BIAS: if (bias_end) state_next = S_IDLE;
                S_CAL: if (bs_done) begin
                    load_search = 1'b1;
                    state_next  = bs_fail ? S_FAIL : S_ACQ;
                end
                S_ACQ: begin
                    if ((rail && gear != 2'd0) || acq_end) begin
                        bs_start = 1'b1; state_next = S_CAL;
                    end else if (gear == 2'd3 || gear_force_en) begin
                        state_next = S_TRACK;
                    end
                end
                S_TRACK, S_TRIM, S_DONE: begin
                    dcc_start = retrim;            // a re-trim, whatever else this edge does
                    if (lol_event) begin
                        if (rail || loss_cal) begin bs_start = 1'b1; state_next = S_CAL; end
                        else                  begin gear_rst = 1'b1; state_next = S_ACQ; end
                    end else if (run_event && !gear_force_en && !ret_near_q) begin
                        gear_ret = 1'b1; state_next = S_ACQ;
                    end else if (state == S_TRACK) begin
                        if (lock) begin
                            if ((skip_trim || dcc_done) && !dcc_busy && !retrim) begin
                                state_next = S_DONE;
                            end else begin
                                dcc_start  = retrim || !dcc_busy;
                                state_next = S_TRIM;
                            end
                        end
                    end else if (state == S_TRIM) begin
                        if (dcc_done && !dcc_busy && !retrim) state_next = S_DONE;
                    end else if (retrim) begin     // DONE
                        state_next = S_TRIM;
                    end
                end
                default: ;   // S_IDLE waits, S_FAIL holds
            endcase
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_BIAS;
            lol      <= 1'b0;
            acq_late <= 1'b0;
            ret_seen <= 1'b0;
            locked_once <= 1'b0;
            n_loss   <= 2'd0;
            slip_q   <= 1'b0;
            ret_near_q <= 1'b0;
        end else begin
            slip_q     <= slip;
            ret_near_q <= ret_near;
            state <= state_next;
            if (start)           lol <= 1'b0;
            else if (lol_take)   lol <= 1'b1;
            else if (lol_clr)    lol <= 1'b0;
            acq_late <= (state == S_ACQ) && (state_next == S_ACQ) && !timer_clr &&
                        (acq_late || (timer >= 12'(ACQ_MAX - 1)));
            if (load_preset || load_search || gear_rst) ret_seen <= 1'b0;
            else if (gear_ret)                          ret_seen <= 1'b1;
            if (load_preset || load_search) begin
                locked_once <= 1'b0;
                n_loss      <= 2'd0;
            end else begin
                if (lock) locked_once <= 1'b1;
                if (lol_take && !locked_once && !gear_force_en) n_loss <= n_loss + 2'd1;
            end
        end
    end

    // the integrator's code at a return to gear 2: read only while ret_seen, so no reset
    always_ff @(posedge clk_ref) begin
        if (gear_ret) ret_code <= integ_code;
    end
endmodule
