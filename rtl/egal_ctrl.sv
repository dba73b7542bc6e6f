`timescale 1ps/1ps
// egal_ctrl: top of the EGAL logic. Synthesisable; one clock, clk_ref (312.5 MHz), for
// everything except fb_counter's Gray register (inside band_search.sv), the only logic clocked
// by fb. Every clk_ref flop takes the rising edge but fb_counter's first synchroniser flop,
// which samples the fb count on the falling edge (half a period away from fb's edges in lock).
//
// Ports (inputs)
//   clk_ref      reference clock (from a kit cell after refbuf)
//   rst_n        asynchronous active-low reset: asserts at once, its release is synchronised
//                to clk_ref by two flops (rst_sync, reset by rst_n). The synchronised reset
//                (rst_core_n) resets the registers (regs, the output registers band_q and dac_q
//                among them), the window timer, the sequencer, the filter's gear, lock, and the
//                trim search's trim and state. In fb_counter only the fb-domain Gray register is
//                reset, by rst_n itself (only its differences are used). 165 flops have no reset,
//                as each is loaded or cleared before it is read: the capture flop of early (below),
//                fb_counter's three clk_ref flops (the first on the falling edge),
//                the window count (acc), the filter's integrator, dither error, previous decision
//                (prev_early, have_prev), window counters and gear 0's period (pc0, pdev, pstart:
//                26), the band search's step, retry flag and last coarse bit, the lock
//                detector's run, bad, good, lol_event, run_event and its count of windows
//                without lock (nwin), the sequencer's ret_code (read only while ret_seen), and
//                the trim search's duty synchroniser and wait timer (Yosys's generic synthesis:
//                344 flops, 179 of them with an asynchronous reset).
//   early        the bbpd's decision: 1 = the reference edge came first, speed up (code up);
//                made at a rising edge, taken by a flop on the falling edge (early_q, below) and
//                acted on at the next rising edge
//   fb           divided feedback (312.5 MHz in lock), counted by fb_counter
//   duty_hi      the duty detector: 1 = clk_out's duty is above 50%
//   reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0]: register port on clk_ref (map in
//                rtl/regs.sv); writes are taken from the third clk_ref edge after rst_n rises;
//                a write of STATUS with bit 3 set clears the sticky lol (seq.sv); a write of DCC
//                with bit 5 set (retrim) starts the duty-trim search again from its centre in
//                TRACK, TRIM or DONE, the loop tracking and locked all through: DONE -> TRIM ->
//                DONE, dcc_done 0 while the search runs (for a re-trim after the temperature
//                moved, or when the link idles; seq.sv, dcc_search.sv)
// Ports (outputs)
//   band[3:0]    capacitor band (a 1 adds capacitance: band 0 is the fastest)
//   dac[DAC_BITS-1:0]  DAC code (larger = more current = higher frequency)
//   trim[TRIM_BITS-1:0] duty-corrector trim code (a larger code lowers the duty)
//   gear[1:0]    0..2 acquisition gears, 3 the tracking gear
//   lock, lol, cal_fail, dcc_done: status (see lock_det, seq, band_search, dcc_search)
//   bias_fast    the idac's fast-start control (1: the reference filter's resistor shorted,
//                blocks/idac.sp): 1 in reset and in the sequencer's first state BIAS, then 0. One
//                output more than the page of blocks and ports lists for the logic; it leaves
//                through the logic's kit BUFx2 as every output, into egal_analog's port bias_fast
//
// Parameters DAC_BITS (10) and TRIM_BITS (6) equal egal/design.py (a test compares them).
//
// Outputs by sequencer state: BIAS and IDLE show PRESET's band and code (the register's values,
// known from the assertion of reset on), CAL shows the band search's trial band and code, and from
// ACQ on the band found or preset and the filter's code (both loaded at the edge that leaves BIAS,
// IDLE or CAL); bias_fast is 1 in reset and in BIAS only. band and dac are each the Q of a flop (band_q, dac_q: the multiplexer by state sits in
// front of them, on the next values), so that the DAC's bits switch together after the clk_ref
// edge; the band search works on these registers directly. Start-up in preset mode: a write of
// PRESET at edge k shows on band and dac after edge k; a write of CTRL with start at edge k + 1
// (mode_preset = 1) loads the filter at edge k + 2, and the filter's first decision is taken at
// edge k + 3 (seq.sv).
//
// The window timer (timer, 12 bits) and the window count (acc, CW bits: fb_counter's deltas
// summed) are shared by the sequencer's idle wait and its bound on ACQ, the band search (CAL) and the lock detector
// (TRACK, TRIM, DONE), which are never active together: each asks for a clear at an edge, and
// the timer otherwise counts up (acc adds fb_delta at every edge).
module egal_ctrl #(
    parameter int DAC_BITS  = 10,
    parameter int TRIM_BITS = 6
) (
    input  logic                 clk_ref,
    input  logic                 rst_n,
    input  logic                 early,
    input  logic                 fb,
    input  logic                 duty_hi,
    input  logic                 reg_we,
    input  logic [4:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,
    output logic [3:0]           band,
    output logic [DAC_BITS-1:0]  dac,
    output logic [TRIM_BITS-1:0] trim,
    output logic [1:0]           gear,
    output logic                 lock,
    output logic                 lol,
    output logic                 cal_fail,
    output logic                 dcc_done,
    output logic                 bias_fast
);
    localparam int CW = 13;
    localparam logic [2:0] S_IDLE = 3'd0, S_CAL = 3'd1, S_BIAS = 3'd7;

    // reset release synchroniser
    logic [1:0] rst_sync;
    logic       rst_core_n;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_core_n = rst_sync[1];

    // the detector's decision, captured on clk_ref's falling edge. The detector decides at a rising
    // reference edge and must be at a rail by the falling edge half a period on; near a tie its
    // resolution time has no bound. This flop alone takes early, and its Q (early_q) is all that
    // the filter and the lock detector read, at the next rising edge (the latency of one cycle is
    // kept: the decision made at edge k is acted on at edge k + 1). In the filter and at the code
    // register, early_q only selects between next values worked out for both decisions, so that a
    // late resolution of this flop, too, has most of the half period to the rising edge
    // (constraint.sdc bounds its path). No reset: while the core is in reset nothing acts on it,
    // and each register it selects for holds the same value for both decisions there.
    logic early_q;
    always_ff @(negedge clk_ref) early_q <= early;

    // registers
    logic mode_preset, skip_trim, gear_force_en, start, retrim, lol_clr, dcc_invert;
    logic [1:0] gear_force;
    logic [3:0] preset_band, preset_band_next;
    logic [DAC_BITS-1:0] preset_code, preset_code_next;
    logic [6:0] kp0, ki0, kp1, ki1, kp2, ki2, kp3, ki3;
    logic [2:0] shift_win, band_win, code_win, lock_win, rail_win, dcc_wait, bias_win;
    logic [3:0] shift_net, shift_chg, lock_n, ferr_tol;
    logic [7:0] run_max;
    logic [2:0] state, state_next;

    // the output registers (in regs, which holds their reset value, PRESET's default): band and
    // dac leave the IP from their Q
    logic [3:0]          band_q, band_n;
    logic [DAC_BITS-1:0] dac_q, dac_n;
    assign band = band_q;
    assign dac  = dac_q;

    regs #(.DAC_BITS(DAC_BITS), .TRIM_BITS(TRIM_BITS)) u_regs (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .st_gear(gear), .st_lock(lock), .st_lol(lol), .st_cal_fail(cal_fail),
        .st_dcc_done(dcc_done), .st_band(band), .st_state(state), .st_code(dac), .st_trim(trim),
        .mode_preset(mode_preset), .skip_trim(skip_trim), .gear_force_en(gear_force_en),
        .gear_force(gear_force), .start(start), .retrim(retrim), .lol_clr(lol_clr),
        .preset_band(preset_band),
        .preset_code(preset_code), .preset_band_next(preset_band_next),
        .preset_code_next(preset_code_next), .band_n(band_n), .dac_n(dac_n), .band_q(band_q),
        .dac_q(dac_q),
        .kp0(kp0), .ki0(ki0), .kp1(kp1), .ki1(ki1), .kp2(kp2), .ki2(ki2), .kp3(kp3), .ki3(ki3),
        .shift_win(shift_win), .shift_net(shift_net), .shift_chg(shift_chg),
        .band_win(band_win), .code_win(code_win), .lock_win(lock_win), .rail_win(rail_win),
        .run_max(run_max), .lock_n(lock_n), .ferr_tol(ferr_tol),
        .dcc_wait(dcc_wait), .dcc_invert(dcc_invert), .bias_win(bias_win)
    );

    // fb counter (fb domain inside), the window timer and count
    logic [3:0]    fb_delta;
    logic [11:0]   timer;
    logic [CW-1:0] acc;
    logic          seq_tclr, bs_tclr, bs_aclr, ld_tclr, ld_aclr;

    fb_counter u_fbc (.fb(fb), .clk_ref(clk_ref), .rst_n(rst_n), .fb_delta(fb_delta));

    // the timer is 0 when the core leaves reset (the sequencer's idle wait counts from there)
    always_ff @(posedge clk_ref or negedge rst_core_n) begin
        if (!rst_core_n)                         timer <= '0;
        else if (seq_tclr || bs_tclr || ld_tclr) timer <= '0;
        else                                     timer <= timer + 12'd1;
    end
    // the count is cleared at each window's start before it is read: no reset
    always_ff @(posedge clk_ref) begin
        acc <= ((bs_aclr || ld_aclr) ? '0 : acc) + CW'(fb_delta);
    end

    // band search
    logic [3:0]          bs_band;
    logic [DAC_BITS-1:0] bs_code;
    logic                bs_start, bs_done, bs_fail;

    band_search #(.DAC_BITS(DAC_BITS), .CW(CW)) u_bs (
        .clk_ref(clk_ref), .start(bs_start), .run(state == S_CAL), .timer(timer), .acc(acc),
        .band_win(band_win), .code_win(code_win), .rail_win(rail_win), .band(band_q), .code(dac_q),
        .band_d(bs_band), .code_d(bs_code), .timer_clr(bs_tclr), .acc_clr(bs_aclr),
        .done(bs_done), .fail(bs_fail)
    );

    // loop filter: the gains of the gear in force
    logic [6:0] kp_g, ki_g;
    always_comb begin
        case (gear)
            2'd0:    begin kp_g = kp0; ki_g = ki0; end
            2'd1:    begin kp_g = kp1; ki_g = ki1; end
            2'd2:    begin kp_g = kp2; ki_g = ki2; end
            default: begin kp_g = kp3; ki_g = ki3; end
        endcase
    end

    logic load_preset, load_search, pi_en, gear_rst, gear_ret, ld_en, dcc_start;
    logic [DAC_BITS-1:0] pi_code_up, pi_code_dn, integ_code;
    logic pi_code_we, prev_early, rail_lo, rail_hi;

    pi_filter #(.DAC_BITS(DAC_BITS)) u_pi (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .early(early_q), .en(pi_en),
        .load(load_preset | load_search), .load_code(load_preset ? preset_code : dac_q),
        .gear_rst(gear_rst), .gear_ret(gear_ret), .kp(kp_g), .ki(ki_g), .shift_win(shift_win),
        .shift_net(shift_net), .shift_chg(shift_chg), .gear_force_en(gear_force_en),
        .gear_force(gear_force), .code_d(), .code_d_up(pi_code_up),
        .code_d_dn(pi_code_dn), .code_we(pi_code_we), .gear(gear),
        .prev_early(prev_early), .rail_lo(rail_lo), .rail_hi(rail_hi), .integ_code(integ_code)
    );

    // lock detector (the filter's previous decision: it decides at every edge where the
    // detector is enabled; fb_delta, for a slip at any edge: fb_delta at rising edge k counts the
    // fb edges between the falling edges k-5/2 and k-3/2); slip also ends ACQ once it has lasted
    // ACQ_MAX edges (seq.sv)
    logic lol_event, run_event, slip;
    assign slip = (fb_delta != 4'd1);
    lock_det #(.CW(CW)) u_ld (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .en(ld_en), .early(early_q),
        .prev_early(prev_early), .fb_delta(fb_delta), .timer(timer), .acc(acc),
        .lock_win(lock_win), .run_max(run_max), .lock_n(lock_n), .ferr_tol(ferr_tol),
        .timer_clr(ld_tclr), .acc_clr(ld_aclr), .lock(lock), .lol_event(lol_event),
        .run_event(run_event)
    );

    // duty trim
    logic dcc_busy;
    dcc_search #(.TRIM_BITS(TRIM_BITS)) u_dcc (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .start(dcc_start), .duty_hi(duty_hi),
        .dcc_wait(dcc_wait), .dcc_invert(dcc_invert), .trim(trim), .busy(dcc_busy),
        .done(dcc_done)
    );

    // sequencer
    seq u_seq (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .start(start), .retrim(retrim), .reg_write(reg_we),
        .mode_preset(mode_preset),
        .skip_trim(skip_trim), .gear_force_en(gear_force_en), .bs_done(bs_done),
        .bs_fail(bs_fail), .gear(gear), .rail(rail_lo | rail_hi), .lock(lock),
        .lol_event(lol_event), .run_event(run_event), .slip(slip), .integ_code(integ_code),
        .lol_clr(lol_clr), .dcc_busy(dcc_busy), .dcc_done(dcc_done), .timer(timer),
        .bias_win(bias_win),
        .state(state), .state_next(state_next),
        .bs_start(bs_start), .load_preset(load_preset), .load_search(load_search),
        .pi_en(pi_en), .gear_rst(gear_rst), .gear_ret(gear_ret), .ld_en(ld_en), .dcc_start(dcc_start),
        .timer_clr(seq_tclr), .cal_fail(cal_fail), .lol(lol)
    );

    // the output registers' next values, by the state after this edge: idle, PRESET (a write at
    // this edge included); CAL, the search's trial; a load, the presets (the search's result is
    // already in the registers); from ACQ on, the band held and the filter's code. The code's next
    // value is worked out for both decisions (the filter's code for each) and early_q selects
    // between the two in front of the register (above).
    logic                dac_take_pi;          // the code register takes the filter's code
    logic [DAC_BITS-1:0] dac_other, dac_n_up, dac_n_dn;
    always_comb begin
        dac_take_pi = 1'b0;
        dac_other   = dac_q;
        if (state_next == S_IDLE || state_next == S_BIAS) dac_other = preset_code_next;
        else if (state_next == S_CAL)           dac_other   = bs_code;
        else if (load_preset)                   dac_other   = preset_code;
        else if (!load_search && pi_code_we)    dac_take_pi = 1'b1;
    end
    assign dac_n_up = dac_take_pi ? pi_code_up : dac_other;
    assign dac_n_dn = dac_take_pi ? pi_code_dn : dac_other;
    // and-or, not ?: (Yosys's resource sharing would merge a ?: choice back into the filter's adders;
    // rtl/pi_filter.sv says more); the last term keeps the bits that both choices share known in
    // simulation when early_q is unknown
    assign dac_n    = (dac_n_up & {DAC_BITS{early_q}}) | (dac_n_dn & {DAC_BITS{~early_q}}) | (dac_n_up & dac_n_dn);
    always_comb begin
        band_n = band_q;
        if (state_next == S_IDLE || state_next == S_BIAS) band_n = preset_band_next;
        else if (state_next == S_CAL) band_n = bs_band;
        else if (load_preset)         band_n = preset_band;
    end
    // bias_fast: the idac's fast-start control, the Q of a flop (as band and dac): 1 from the assertion of
    // reset on and while the sequencer is in BIAS, 0 from the edge that leaves BIAS (seq.sv)
    logic bias_q;
    always_ff @(posedge clk_ref or negedge rst_core_n) begin
        if (!rst_core_n) bias_q <= 1'b1;
        else             bias_q <= (state_next == S_BIAS);
    end
    assign bias_fast = bias_q;
endmodule
