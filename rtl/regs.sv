`timescale 1ps/1ps
// regs: the register block of egal_ctrl. Clocked by clk_ref; its asynchronous active-low reset
// rst_n is egal_ctrl's core reset (asserted with egal_ctrl's rst_n, released two clk_ref edges
// after it), which loads every register with its default (below), so every field is known from
// the assertion of reset on. Writes: at a rising edge of clk_ref with reg_we = 1 out of reset
// (from the third edge after egal_ctrl's rst_n rises), the register at reg_addr takes reg_wdata
// (bits that a register does not hold are dropped, and read 0); while the sequencer is idle each
// write starts its programming wait again (seq.sv). Reads: reg_rdata is combinational from
// reg_addr; an address that holds no register reads 0.
//
// The defaults are kept here and nowhere else in the RTL; egal/ctrl.py mirrors this map
// (REG_MAP, DEFAULTS) and tests/test_ctrl.py compares the two. This block also holds egal_ctrl's
// output registers band_q and dac_q (their next values band_n, dac_n come from egal_ctrl), whose
// reset value is PRESET's default: the outputs show PRESET from the assertion of reset on.
//
// Register map (16-bit data, 5-bit address)
//   0x00 CTRL        [0]    mode_preset   1 = start from PRESET's band and code, no band search (0)
//                    [1]    skip_trim     1 = no duty trim after lock (0)
//                    [2]    gear_force_en 1 = the filter stays in gear_force, no gear shift (0)
//                    [4:3]  gear_force    the gear held when gear_force_en = 1 (0)
//                    [5]    start         write 1: the sequencer starts at the next edge, from
//                                         any state, in the mode that this same write sets: the
//                                         band and the filter take PRESET (mode_preset = 1), or
//                                         the band search begins (mode_preset = 0); lol and
//                                         cal_fail clear (a one-cycle pulse; reads 0)
//   0x01 PRESET      [DAC_BITS-1:0]          preset DAC code (2^(DAC_BITS-1), 512 for 10 bits)
//                    [DAC_BITS+3:DAC_BITS]   preset band (8)
//                    for DAC_BITS = 10: [9:0] code, [13:10] band; the default word is 0x2200
//   0x02 BIAS        [2:0]  the sequencer's first state BIAS (bias_fast high: the idac's fast start)
//                           lasts 32 << field reference cycles (6: 2048, 6.55 us; seq.sv)
//   0x03 GAIN0       [6:0]  kp, [13:7] ki of gear 0 (first acquisition gear)
//   0x04 GAIN1       gear 1, 0x05 GAIN2 gear 2, 0x06 GAIN3 gear 3 (the tracking gear)
//                    a gain field is {e[4:0], m[1:0]}: step 0 when e = 0, else
//                    ((4 + m) << (e - 1)) >> 2 units of 2^-16 DAC code, (1 + m/4) * 2^(e-17)
//                    codes (e = 17, m = 0 is one code). Defaults, in DAC codes a decision
//                    (written as e.m),
//                      gear 0: kp 32    (22.0), ki 7/4    (17.3)
//                      gear 1: kp 5     (19.1), ki 1/4    (15.0)
//                      gear 2: kp 2     (18.0), ki 1/32   (12.0)
//                      gear 3: kp 3/8   (15.2), ki 7/4096 (7.3)
//                    (the design and its checks: docs/notes/logic-gains.md)
//   0x07 SHIFT       [2:0]  window of gear g (1 or 2): W = 2^(1+field+g) decisions (2: 16 and
//                           32), at most 256 (gear 0 shifts on a whole period of its limit
//                           cycle instead: rtl/pi_filter.sv)
//                    [7:4]  net: the largest |sum of +-1 decisions| over a window that lets the
//                           gear shift (2)
//                    [11:8] chg: the fewest sign changes of early in that window (2)
//   0x08 CAL         [2:0]  band-search window: 16 << field reference cycles (1: 32)
//                    [6:4]  code-search window of the coarse steps: 16 << field (2: 64)
//                    [10:8] lock-detector window: 16 << field (4: 256)
//                    [14:12] band search's rail count (the count at code 0 or the top code that
//                           decides a rail: rtl/band_search.sv): 16 << field (4: 256)
//   0x09 LOCK        [7:0]  run_max: a run of equal decisions longer than this breaks lock (254; the count saturates at 255);
//                           before lock it marks its window, and may return the filter to gear 2 (lock_det.sv, seq.sv)
//                    [11:8] lock_n: good windows in a row that assert lock (2)
//                    [15:12] ferr_tol: the largest |fb count - window| of a good window (0)
//   0x0A DCC         [2:0]  wait before each duty decision: 4 << field reference cycles (0: 4)
//                    [4]    invert the duty decision (0: a larger trim code lowers the duty)
//                    [5]    retrim        write 1: the trim search starts again from its centre
//                                         at the next edge (a one-cycle pulse; reads 0), with
//                                         the wait and sense that this same write sets. Taken in
//                                         TRACK, TRIM and DONE, the loop tracking all through
//                                         (DONE -> TRIM, back to DONE when the search ends;
//                                         dcc_done is 0 while it runs); dropped in IDLE, CAL,
//                                         ACQ and FAIL (seq.sv). For a re-trim after the
//                                         temperature moved, or when the link idles.
//   0x10 STATUS      read: [1:0] gear, [2] lock, [3] lol, [4] cal_fail, [5] dcc_done,
//                    [9:6] band, [12:10] sequencer state
//                    write: [3] 1 clears lol (write one to clear: lol is sticky from a loss of
//                    lock until reset, a start or this write; a loss of lock at the same edge
//                    sets it: seq.sv); the other bits are dropped, and STATUS holds no bits
//   0x11 CODE   (read only) [DAC_BITS-1:0] DAC code
//   0x12 TRIM   (read only) [TRIM_BITS-1:0] trim code
// A register window that a write shortens takes effect at once: every window end compares with
// >=, so a count already past the new end ends its window at the next edge.
module regs #(
    parameter int DAC_BITS  = 10,
    parameter int TRIM_BITS = 6
) (
    input  logic                 clk_ref,
    input  logic                 rst_n,
    input  logic                 reg_we,
    input  logic [4:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,
    // status
    input  logic [1:0]           st_gear,
    input  logic                 st_lock,
    input  logic                 st_lol,
    input  logic                 st_cal_fail,
    input  logic                 st_dcc_done,
    input  logic [3:0]           st_band,
    input  logic [2:0]           st_state,
    input  logic [DAC_BITS-1:0]  st_code,
    input  logic [TRIM_BITS-1:0] st_trim,
    // fields
    output logic                 mode_preset,
    output logic                 skip_trim,
    output logic                 gear_force_en,
    output logic [1:0]           gear_force,
    output logic                 start,
    output logic                 retrim,      // DCC written with bit 5: a pulse the edge after the write
    output logic                 lol_clr,     // a write of STATUS with bit 3 set at this edge
    output logic [3:0]           preset_band,
    output logic [DAC_BITS-1:0]  preset_code,
    // PRESET as it is after this edge (a write at this edge included): the outputs show it while
    // the sequencer is idle, from the output registers
    output logic [3:0]           preset_band_next,
    output logic [DAC_BITS-1:0]  preset_code_next,
    // egal_ctrl's output registers
    input  logic [3:0]           band_n,
    input  logic [DAC_BITS-1:0]  dac_n,
    output logic [3:0]           band_q,
    output logic [DAC_BITS-1:0]  dac_q,
    output logic [6:0]           kp0, ki0, kp1, ki1, kp2, ki2, kp3, ki3,
    output logic [2:0]           shift_win,
    output logic [3:0]           shift_net,
    output logic [3:0]           shift_chg,
    output logic [2:0]           band_win,
    output logic [2:0]           code_win,
    output logic [2:0]           lock_win,
    output logic [2:0]           rail_win,
    output logic [7:0]           run_max,
    output logic [3:0]           lock_n,
    output logic [3:0]           ferr_tol,
    output logic [2:0]           dcc_wait,
    output logic                 dcc_invert,
    output logic [2:0]           bias_win
);
    localparam int PW = DAC_BITS + 4;      // PRESET's width

    // ---- defaults (the only place in the RTL) ----
    localparam logic [4:0]          D_CTRL   = 5'd0;
    localparam logic [3:0]          D_BAND   = 4'd8;                  // PRESET's band field
    localparam logic [DAC_BITS-1:0] D_CODE   = 1 << (DAC_BITS - 1);   // PRESET's code field
    localparam logic [PW-1:0]       D_PRESET = {D_BAND, D_CODE};
    localparam logic [13:0]         D_GAIN0  = {5'd17, 2'd3, 5'd22, 2'd0};   // {ki e, ki m, kp e, kp m}
    localparam logic [13:0]         D_GAIN1  = {5'd15, 2'd0, 5'd19, 2'd1};
    localparam logic [13:0]         D_GAIN2  = {5'd12, 2'd0, 5'd18, 2'd0};
    localparam logic [13:0]         D_GAIN3  = {5'd7,  2'd3, 5'd15, 2'd2};
    localparam logic [10:0]         D_SHIFT  = {4'd2, 4'd2, 3'd2};           // {chg, net, win}
    localparam logic [11:0]         D_CAL    = {3'd4, 3'd4, 3'd2, 3'd1};     // {rail, lock, code, band}
    localparam logic [15:0]         D_LOCK   = {4'd0, 4'd2, 8'd254};
    localparam logic [3:0]          D_DCC    = {1'b0, 3'd0};                 // {invert, wait}
    localparam logic [2:0]          D_BIAS   = 3'd6;                         // 2048 cycles

    logic [4:0]          ctrl_q;     // {gear_force, gear_force_en, skip_trim, mode_preset}
    logic [PW-1:0]       preset_q;   // {band, code}
    logic [13:0]         gain0_q, gain1_q, gain2_q, gain3_q;
    logic [10:0]         shift_q;    // the held bits of SHIFT: [11:8], [7:4], [2:0]
    logic [11:0]         cal_q;      // CAL's [14:12], [10:8], [6:4], [2:0]
    logic [15:0]         lock_q;
    logic [3:0]          dcc_q;      // DCC's [4], [2:0]
    logic [2:0]          bias_q;     // BIAS's [2:0]
    logic                start_q, retrim_q;

    logic wr_preset;
    assign wr_preset = reg_we && (reg_addr == 5'h01);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_q   <= D_CTRL;
            preset_q <= D_PRESET;
            gain0_q  <= D_GAIN0;
            gain1_q  <= D_GAIN1;
            gain2_q  <= D_GAIN2;
            gain3_q  <= D_GAIN3;
            shift_q  <= D_SHIFT;
            cal_q    <= D_CAL;
            lock_q   <= D_LOCK;
            dcc_q    <= D_DCC;
            bias_q   <= D_BIAS;
            start_q  <= 1'b0;
            retrim_q <= 1'b0;
            band_q   <= D_BAND;
            dac_q    <= D_CODE;
        end else begin
            band_q  <= band_n;
            dac_q   <= dac_n;
            start_q  <= reg_we && (reg_addr == 5'h00) && reg_wdata[5];
            retrim_q <= reg_we && (reg_addr == 5'h0A) && reg_wdata[5];
            if (reg_we) begin
                case (reg_addr)
                    5'h00: ctrl_q   <= reg_wdata[4:0];
                    5'h01: preset_q <= reg_wdata[PW-1:0];
                    5'h03: gain0_q  <= reg_wdata[13:0];
                    5'h04: gain1_q  <= reg_wdata[13:0];
                    5'h05: gain2_q  <= reg_wdata[13:0];
                    5'h06: gain3_q  <= reg_wdata[13:0];
                    5'h07: shift_q  <= {reg_wdata[11:4], reg_wdata[2:0]};
                    5'h08: cal_q    <= {reg_wdata[14:12], reg_wdata[10:8], reg_wdata[6:4], reg_wdata[2:0]};
                    5'h09: lock_q   <= reg_wdata[15:0];
                    5'h0A: dcc_q    <= {reg_wdata[4], reg_wdata[2:0]};
                    5'h02: bias_q   <= reg_wdata[2:0];
                    default: ;
                endcase
            end
        end
    end

    assign mode_preset   = ctrl_q[0];
    assign skip_trim     = ctrl_q[1];
    assign gear_force_en = ctrl_q[2];
    assign gear_force    = ctrl_q[4:3];
    assign start         = start_q;
    assign retrim        = retrim_q;
    assign lol_clr       = reg_we && (reg_addr == 5'h10) && reg_wdata[3];
    assign preset_band   = preset_q[PW-1:DAC_BITS];
    assign preset_code   = preset_q[DAC_BITS-1:0];
    assign preset_band_next = wr_preset ? reg_wdata[PW-1:DAC_BITS] : preset_band;
    assign preset_code_next = wr_preset ? reg_wdata[DAC_BITS-1:0]  : preset_code;
    assign kp0 = gain0_q[6:0];  assign ki0 = gain0_q[13:7];
    assign kp1 = gain1_q[6:0];  assign ki1 = gain1_q[13:7];
    assign kp2 = gain2_q[6:0];  assign ki2 = gain2_q[13:7];
    assign kp3 = gain3_q[6:0];  assign ki3 = gain3_q[13:7];
    assign shift_win  = shift_q[2:0];
    assign shift_net  = shift_q[6:3];
    assign shift_chg  = shift_q[10:7];
    assign band_win   = cal_q[2:0];
    assign code_win   = cal_q[5:3];
    assign lock_win   = cal_q[8:6];
    assign rail_win   = cal_q[11:9];
    assign run_max    = lock_q[7:0];
    assign lock_n     = lock_q[11:8];
    assign ferr_tol   = lock_q[15:12];
    assign dcc_wait   = dcc_q[2:0];
    assign dcc_invert = dcc_q[3];
    assign bias_win   = bias_q;

    // the read words of the registers that do not hold every bit (continuous assignments: Icarus
    // takes no part-select of a register inside an always_comb)
    logic [15:0] shift_word, cal_word, dcc_word;
    assign shift_word = {4'd0, shift_q[10:3], 1'b0, shift_q[2:0]};
    assign cal_word   = {1'b0, cal_q[11:9], 1'b0, cal_q[8:6], 1'b0, cal_q[5:3], 1'b0, cal_q[2:0]};
    assign dcc_word   = {11'd0, dcc_q[3], 1'b0, dcc_q[2:0]};

    always_comb begin
        reg_rdata = 16'd0;
        case (reg_addr)
            5'h00: reg_rdata = {11'd0, ctrl_q};
            5'h01: reg_rdata = 16'(preset_q);
            5'h03: reg_rdata = {2'd0, gain0_q};
            5'h04: reg_rdata = {2'd0, gain1_q};
            5'h05: reg_rdata = {2'd0, gain2_q};
            5'h06: reg_rdata = {2'd0, gain3_q};
            5'h07: reg_rdata = shift_word;
            5'h08: reg_rdata = cal_word;
            5'h09: reg_rdata = lock_q;
            5'h0A: reg_rdata = dcc_word;
            5'h02: reg_rdata = {13'd0, bias_q};
            5'h10: reg_rdata = {3'd0, st_state, st_band, st_dcc_done, st_cal_fail, st_lol,
                                st_lock, st_gear};
            5'h11: reg_rdata = 16'(st_code);
            5'h12: reg_rdata = 16'(st_trim);
            default: reg_rdata = 16'd0;
        endcase
    end
endmodule
