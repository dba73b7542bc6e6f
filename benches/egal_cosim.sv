`timescale 1ps/1ps
// egal_cosim: SIMULATION-ONLY wrapper that puts egal_ctrl inside ngspice's d_cosim code
// model, run by Icarus Verilog (d_cosim simulation="ivlng"). Not synthesised.
//
// One input vector and one output vector. The ngspice manual (section "Using Icarus Verilog,
// and code model d_cosim") matches the nodes of each bracket list to the port bits from the
// MOST significant bit down, so the A-device lists its nodes most significant first:
//   din  = {duty_hi, fb, early, clk_ref}                    din[0] = clk_ref
//   dout = {bias_fast, gear[1:0], dcc_done, cal_fail, lol, lock, trim[5:0], band[3:0], dac[9:0]}
//          (27 bits) dac in the low bits: dout[9:0] = dac, [13:10] = band, [19:14] = trim,
//          [20] = lock, [21] = lol, [22] = cal_fail, [23] = dcc_done, [25:24] = gear,
//          [26] = bias_fast (the idac's fast-start control: the loop deck observes it and holds
//          egal_analog's bias_fast at 0, the switch off) (for
//          DAC_BITS = 10 and TRIM_BITS = 6; with DAC_BITS = N every field above dac moves up by
//          N - 10, with TRIM_BITS = T every field above trim by T - 6)
// and the A-device's node order is therefore
//   a1 [duty_hi fb early clk_ref]
//   +  [bias_fast gear1 gear0 dcc_done cal_fail lol lock trim5 trim4 trim3 trim2 trim1 trim0
//   +   band3 band2 band1 band0 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] null cosim
// (each name standing for the digital node of that bit, between the bench's bridges).
//
// The timescale (1ps/1ps) must be set for d_cosim even though the logic has no delays: VVP
// schedules outputs one time tick after an input change, so the tick must be small against
// the transient step.
//
// Recipe (tests/test_rtl.py runs it with ngspice 45 and Icarus Verilog 13):
//   compile:  iverilog -g2012 -o egal_cosim.vvp benches/egal_cosim.sv rtl/*.sv
//   deck:     .model cosim d_cosim simulation="ivlng" delay=1e-12
//             + sim_args=["egal_cosim.vvp" "+mode_preset" "+preset_band=5" "+preset_dac=472" "+skip_trim=1"]
//   The first sim_args string is the vvp file (relative to ngspice's working directory);
//   every further string is passed to vvp as on its command line, so plusargs go there.
//
// Inputs are taken as 1 only when they are a clean 1: an adc_bridge output passes through
// UNKNOWN between its in_low and in_high thresholds, and 0 -> x -> 1 would be two rising
// edges for Verilog. Mapping x to 0 keeps one rising edge per clock cycle.
//
// Settings (plusargs), with their defaults:
//   +mode=cold|preset  cold: band search from reset (the register default); preset: the
//                      loop starts from the preset band and code (CTRL.mode_preset = 1).
//                      In an ngspice deck write +mode_preset or +mode_cold instead: ngspice
//                      reads "=preset" in sim_args as a parameter and stops
//                      ("Undefined parameter [preset]"); vvp's own command line takes either.
//   +preset_band=8 +preset_dac=512   the presets (register PRESET's band and code fields)
//   +skip_trim=0       1: no duty trim after lock (CTRL.skip_trim)
//   +rst_edges=4       rising edges of clk_ref with rst_n held low (from time 0)
// No gain is set here: the gains are the registers' defaults (rtl/regs.sv).
//
// Reset and register programming (the wrapper stands for the SoC). Edges are counted from the
// first rising edge of clk_ref, edge 0; R1, R2, ... are the rising edges after the release, so
// Rk is edge rst_edges - 1 + k (with rst_edges = 1, as bench loop runs it, Rk is edge k).
// rst_n is low from time 0 (asynchronous reset: every output is known at once and shows the
// register defaults, band 8 and code 512) through rst_edges rising edges of clk_ref, and rises
// at the next falling edge. egal_ctrl's core leaves reset two rising edges later (R2) and takes
// register writes from R3.
//   preset mode: the wrapper writes PRESET (band and code in one register) at R3, and CTRL
//     (mode_preset, skip_trim, start) at R4. band and dac show the written presets after R3;
//     the start makes the sequencer leave its idle state at R5 (the filter takes the presets
//     there), and the filter's first decision is taken at R6, on the detector's decision of R5
//     (the logic reads early one edge after the detector makes it). With rst_edges = 1: band
//     and dac show the defaults (band 8, code 512) through edge 3 and the presets after edge 3;
//     the first decision acted on is the detector's of edge 5.
//   cold mode: no write but CTRL = skip_trim at R3 when skip_trim = 1, as a cold start from
//     power-up: the sequencer leaves its idle state 8 edges after the last write (R11), or
//     after the core's release with no write (R10), and the band search begins.
module egal_cosim #(
    parameter int DAC_BITS  = 10,
    parameter int TRIM_BITS = 6
) (
    input  [3:0]                   din,
    output [DAC_BITS+TRIM_BITS+10:0] dout
);
    integer preset_band = 8;
    integer preset_dac  = 512;
    integer skip_trim   = 0;
    integer rst_edges   = 4;
    integer mode_preset = 0;
    reg [8*8-1:0] mode_s;

    wire clk_ref = (din[0] === 1'b1);
    wire early   = (din[1] === 1'b1);
    wire fb      = (din[2] === 1'b1);
    wire duty_hi = (din[3] === 1'b1);

    reg         rst_n;
    reg         reg_we;
    reg  [4:0]  reg_addr;
    reg  [15:0] reg_wdata;
    integer     n_rise, n_after;

    initial begin
        n_rise = 0;
        n_after = -1;
        reg_we = 1'b0; reg_addr = 5'd0; reg_wdata = 16'd0;
        // 1 then, after #0 (once every always block waits on its event), 0: a negedge of
        // rst_n at time 0 whatever order the processes start in
        rst_n  = 1'b1;
        #0 rst_n = 1'b0;
        mode_s = "cold";
        if ($value$plusargs("mode=%s", mode_s)) ;
        if ($value$plusargs("preset_band=%d", preset_band)) ;
        if ($value$plusargs("preset_dac=%d",  preset_dac))  ;
        if ($value$plusargs("skip_trim=%d",   skip_trim))   ;
        if ($value$plusargs("rst_edges=%d",   rst_edges))   ;
        if (mode_s == "preset")    mode_preset = 1;
        else if (mode_s == "cold") mode_preset = 0;
        else $display("egal_cosim: ERROR: +mode=%0s is neither cold nor preset", mode_s);
        // ngspice's netlist parser takes "=preset" inside sim_args for a parameter reference
        // and stops ("Undefined parameter [preset]"): decks pass +mode_preset or +mode_cold
        if ($test$plusargs("mode_preset")) mode_preset = 1;
        if ($test$plusargs("mode_cold"))   mode_preset = 0;
        $display("egal_cosim: mode=%0s preset_band=%0d preset_dac=%0d skip_trim=%0d rst_edges=%0d",
                 mode_preset ? "preset" : "cold", preset_band, preset_dac, skip_trim, rst_edges);
        if (preset_band < 0 || preset_band > 15 || preset_dac < 0 ||
            preset_dac > (1 << DAC_BITS) - 1 || skip_trim < 0 || skip_trim > 1 || rst_edges < 0)
            $display("egal_cosim: ERROR: a setting is out of range (values are truncated to the field)");
    end

    always @(posedge clk_ref) begin
        n_rise = n_rise + 1;
        if (n_after >= 0) n_after = n_after + 1;
    end

    // release and register writes, driven at falling edges of clk_ref (n_after = rising edges
    // since the release: the write set up before rising edge R(k) is made when n_after = k - 1)
    always @(negedge clk_ref) begin
        if (!rst_n && n_rise >= rst_edges) begin
            rst_n   = 1'b1;
            n_after = 0;
        end else if (rst_n) begin
            reg_we = 1'b0;
            if (mode_preset) begin
                case (n_after)
                    2: begin reg_we = 1'b1; reg_addr = 5'h01;        // R3: PRESET
                             reg_wdata = 16'({preset_band[3:0], preset_dac[DAC_BITS-1:0]}); end
                    3: begin reg_we = 1'b1; reg_addr = 5'h00;        // R4: CTRL with start
                             reg_wdata = {10'd0, 1'b1, 3'd0, skip_trim[0], 1'b1}; end
                    default: ;
                endcase
            end else if (n_after == 2 && skip_trim[0]) begin         // R3: CTRL, no start
                reg_we = 1'b1; reg_addr = 5'h00; reg_wdata = 16'h0002;
            end
        end
    end

    wire [3:0]           band;
    wire [DAC_BITS-1:0]  dac;
    wire [TRIM_BITS-1:0] trim;
    wire [1:0]           gear;
    wire                 lock, lol, cal_fail, dcc_done, bias_fast;
    wire [15:0]          reg_rdata;

    egal_ctrl #(.DAC_BITS(DAC_BITS), .TRIM_BITS(TRIM_BITS)) u_ctrl (
        .clk_ref(clk_ref), .rst_n(rst_n), .early(early), .fb(fb), .duty_hi(duty_hi),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .dac(dac), .trim(trim), .gear(gear), .lock(lock), .lol(lol),
        .cal_fail(cal_fail), .dcc_done(dcc_done), .bias_fast(bias_fast)
    );

    assign dout = {bias_fast, gear, dcc_done, cal_fail, lol, lock, trim, band, dac};
endmodule
