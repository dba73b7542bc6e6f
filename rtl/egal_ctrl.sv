`timescale 1ps/1ps
// egal_ctrl: top of the EGAL logic. Synthesisable; one clock, clk_ref (312.5 MHz), for
// everything except fb_counter (inside band_search.sv), the only logic clocked by fb.
//
// Ports (inputs)
//   clk_ref      reference clock (from a kit cell after refbuf)
//   rst_n        asynchronous active-low reset: asserts at once, its release is synchronised
//                to clk_ref by two flops (rst_sync); everything but fb_counter (reset by rst_n
//                itself: it is free-running and only its differences are used) runs on the
//                synchronised reset
//   early        the bbpd's decision: 1 = the reference edge came first, speed up (code up)
//   fb           divided feedback (312.5 MHz in lock), counted by fb_counter
//   duty_hi      the duty detector: 1 = clk_out's duty is above 50%
//   reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0]: register port on clk_ref (map in
//                rtl/regs.sv); writes are taken from the third clk_ref edge after rst_n rises
// Ports (outputs)
//   band[3:0]    capacitor band (a 1 adds capacitance: band 0 is the fastest)
//   dac[DAC_BITS-1:0]  DAC code (larger = more current = higher frequency)
//   trim[TRIM_BITS-1:0] duty-corrector trim code (a larger code lowers the duty)
//   gear[1:0]    0..2 acquisition gears, 3 the tracking gear
//   lock, lol, cal_fail, dcc_done: status (see lock_det, seq, band_search, dcc_search)
//
// Parameters DAC_BITS (8) and TRIM_BITS (5) equal egal/design.py (a test compares them).
//
// Outputs by sequencer state: IDLE shows PRESET_BAND and PRESET_CODE (the registers' values,
// known from the assertion of reset on), CAL shows the band search's trial band and code, and
// from ACQ on the band register and the filter's code (both loaded at the edge that leaves IDLE
// or CAL). Every output is a register or a multiplexer of registers by the state register.
module egal_ctrl #(
    parameter int DAC_BITS  = 8,
    parameter int TRIM_BITS = 5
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
    output logic                 dcc_done
);
    localparam int CW = 13;

    // reset release synchroniser
    logic [1:0] rst_sync;
    logic       rst_core_n;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_core_n = rst_sync[1];

    // registers
    logic mode_preset, skip_trim, gear_force_en, restart, dcc_invert;
    logic [1:0] gear_force;
    logic [3:0] preset_band;
    logic [DAC_BITS-1:0] preset_code;
    logic [6:0] kp0, ki0, kp1, ki1, kp2, ki2, kp3, ki3;
    logic [2:0] shift_win, band_win, code_win, lock_win, dcc_wait;
    logic [3:0] shift_net, shift_chg, lock_n, ferr_tol;
    logic [7:0] run_max;
    logic [2:0] state;

    regs #(.DAC_BITS(DAC_BITS), .TRIM_BITS(TRIM_BITS)) u_regs (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .st_gear(gear), .st_lock(lock), .st_lol(lol), .st_cal_fail(cal_fail),
        .st_dcc_done(dcc_done), .st_band(band), .st_state(state), .st_code(dac), .st_trim(trim),
        .mode_preset(mode_preset), .skip_trim(skip_trim), .gear_force_en(gear_force_en),
        .gear_force(gear_force), .restart(restart), .preset_band(preset_band),
        .preset_code(preset_code),
        .kp0(kp0), .ki0(ki0), .kp1(kp1), .ki1(ki1), .kp2(kp2), .ki2(ki2), .kp3(kp3), .ki3(ki3),
        .shift_win(shift_win), .shift_net(shift_net), .shift_chg(shift_chg),
        .band_win(band_win), .code_win(code_win), .lock_win(lock_win),
        .run_max(run_max), .lock_n(lock_n), .ferr_tol(ferr_tol),
        .dcc_wait(dcc_wait), .dcc_invert(dcc_invert)
    );

    // fb counter (fb domain inside) and the band search
    logic [CW-1:0]       fb_cnt;
    logic [3:0]          bs_band;
    logic [DAC_BITS-1:0] bs_code;
    logic                bs_start, bs_busy, bs_done, bs_fail;

    fb_counter #(.CW(CW)) u_fbc (.fb(fb), .clk_ref(clk_ref), .rst_n(rst_n), .fb_cnt(fb_cnt));

    band_search #(.DAC_BITS(DAC_BITS), .CW(CW)) u_bs (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .start(bs_start), .fb_cnt(fb_cnt),
        .band_win(band_win), .code_win(code_win), .band(bs_band), .code(bs_code),
        .busy(bs_busy), .done(bs_done), .fail(bs_fail)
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

    logic load_preset, load_search, pi_en, gear_rst, ld_en, dcc_start;
    logic [DAC_BITS-1:0] pi_code;
    logic rail_lo, rail_hi;

    pi_filter #(.DAC_BITS(DAC_BITS)) u_pi (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .early(early), .en(pi_en),
        .load(load_preset | load_search), .load_code(load_preset ? preset_code : bs_code),
        .gear_rst(gear_rst), .kp(kp_g), .ki(ki_g), .shift_win(shift_win),
        .shift_net(shift_net), .shift_chg(shift_chg), .gear_force_en(gear_force_en),
        .gear_force(gear_force), .code(pi_code), .gear(gear), .rail_lo(rail_lo),
        .rail_hi(rail_hi)
    );

    // band register: loaded when the filter is loaded
    logic [3:0] band_q;
    always_ff @(posedge clk_ref or negedge rst_core_n) begin
        if (!rst_core_n)      band_q <= 4'd8;
        else if (load_preset) band_q <= preset_band;
        else if (load_search) band_q <= bs_band;
    end

    // lock detector
    logic lol_event;
    lock_det #(.CW(CW)) u_ld (
        .clk_ref(clk_ref), .rst_n(rst_core_n), .en(ld_en), .early(early), .fb_cnt(fb_cnt),
        .lock_win(lock_win), .run_max(run_max), .lock_n(lock_n), .ferr_tol(ferr_tol),
        .lock(lock), .lol_event(lol_event)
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
        .clk_ref(clk_ref), .rst_n(rst_core_n), .restart(restart), .reg_write(reg_we),
        .mode_preset(mode_preset),
        .skip_trim(skip_trim), .gear_force_en(gear_force_en), .bs_done(bs_done),
        .bs_fail(bs_fail), .gear(gear), .rail(rail_lo | rail_hi), .lock(lock),
        .lol_event(lol_event), .dcc_busy(dcc_busy), .dcc_done(dcc_done), .state(state),
        .bs_start(bs_start), .load_preset(load_preset), .load_search(load_search),
        .pi_en(pi_en), .gear_rst(gear_rst), .ld_en(ld_en), .dcc_start(dcc_start),
        .cal_fail(cal_fail), .lol(lol)
    );

    // outputs by state
    always_comb begin
        case (state)
            3'd0:    begin band = preset_band; dac = preset_code; end   // IDLE
            3'd1:    begin band = bs_band;     dac = bs_code;     end   // CAL
            default: begin band = band_q;      dac = pi_code;     end
        endcase
    end
endmodule
