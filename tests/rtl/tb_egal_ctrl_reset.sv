`timescale 1ps/1ps
// tb_egal_ctrl_reset: reset test of rtl/egal_ctrl.sv in Icarus; fails on any unknown output bit.
//
// While rst_n is held low, early, fb and duty_hi are x (the clock runs) and the register port
// is idle (reg_we = 0, reg_addr = 0: the read data is an output too, and an address is needed
// to read it). Every output bit (band, dac, trim, gear, lock, lol, cal_fail, dcc_done,
// bias_fast, reg_rdata) is checked 1 ps after each assertion of reset and 1 ps after every edge of
// clk_ref from the first assertion on; each unknown bit found is counted. The test
//   1. asserts rst_n at time 0 with the inputs x: the outputs show the register defaults
//      (band 8, dac 512, trim 32, gear 0, flags 0, bias_fast 1) at once and through six clock
//      edges;
//   2. releases rst_n between edges with the inputs valid, writes PRESET (band 3, code 77) at the
//      third edge after the release (R3) and CTRL (preset mode, start) at R4, and checks that the
//      outputs show the written presets after R3 with the sequencer in BIAS (bias_fast 1), that
//      the start ends BIAS at R5 (bias_fast 0) and the filter starts from the presets there, and
//      that it takes its first decision at R6;
//   3. runs 400 edges with a toggling early, fb a clock at the reference's rate and duty_hi 0:
//      the filter shifts up to the tracking gear (some 60 decisions), the lock detector starts in
//      TRACK (with no slip: fb is locked in frequency) and its first
//      256-edge window closes (checked: at least one window end), so its count (acc) and
//      counters, flops without reset, are read into lock;
//   4. asserts rst_n again between edges with the inputs back to x: the defaults at once;
//   5. releases it in cold mode (no writes): BIAS lasts its default 2048 edges (bias_fast 1
//      through R2050, 0 after it: checked), the band search starts at R2058 and its first step
//      (5 + 32 edges at the default CAL) ends at R2095 (checked after 2108 edges: the step has
//      advanced and the band shows its first bit), so its step register and the count are read
//      into band.
// Prints "x_outputs = N" (unknown output bits found) and "PASS" when N = 0 and no check failed.
module tb_egal_ctrl_reset;
    logic        clk = 1'b0;
    logic        rst_n;
    logic        early, fb, duty_hi;
    logic        reg_we;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    wire  [15:0] reg_rdata;
    wire  [3:0]  band;
    wire  [9:0]  dac;
    wire  [5:0]  trim;
    wire  [1:0]  gear;
    wire         lock, lol, cal_fail, dcc_done, bias_fast;
    // all output bits in one declared vector; unknown bits are counted one by one
    wire [42:0] outs = {reg_rdata, band, dac, trim, gear, lock, lol, cal_fail, dcc_done, bias_fast};

    egal_ctrl dut (
        .clk_ref(clk), .rst_n(rst_n), .early(early), .fb(fb), .duty_hi(duty_hi),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .dac(dac), .trim(trim), .gear(gear), .lock(lock), .lol(lol),
        .cal_fail(cal_fail), .dcc_done(dcc_done), .bias_fast(bias_fast)
    );

    always #1600 clk = ~clk;   // 312.5 MHz
    // fb: a 312.5 MHz clock a quarter period from the reference's edges while the inputs are
    // valid (the loop locked in frequency: one fb edge between two falling edges of clk_ref, so
    // the lock detector sees no slip and its windows close)
    logic fb_run = 1'b0;
    initial begin
        #800;
        forever #1600 if (fb_run) fb = ~fb;
    end

    integer errors = 0, checks = 0, x_bits = 0;

    task automatic fail(input string what);
        errors = errors + 1;
        $display("FAIL: t = %0t ps: %s (band %b dac %b trim %b gear %b flags %b%b%b%b rdata %h)",
                 $time, what, band, dac, trim, gear, lock, lol, cal_fail, dcc_done, reg_rdata);
    endtask

    task automatic check_known(input string where);
        integer i, n;
        checks = checks + 1;
        n = 0;
        for (i = 0; i < 43; i = i + 1) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n = n + 1;
        if (n != 0) begin
            x_bits = x_bits + n;
            fail($sformatf("%0d unknown output bits %s", n, where));
        end
    endtask

    task automatic check_defaults(input string where);
        check_known(where);
        if ({band, dac, trim, gear, lock, lol, cal_fail, dcc_done, bias_fast} !== {4'd8, 10'd512, 6'd32, 2'd0, 4'd0, 1'b1})
            fail({"outputs are not the register defaults ", where});
    endtask

    task automatic inputs_x();
        early = 1'bx; fb = 1'bx; duty_hi = 1'bx; fb_run = 1'b0;
        reg_we = 1'b0; reg_addr = 5'd0; reg_wdata = 16'hxxxx;
    endtask

    task automatic inputs_valid();
        early = 1'b1; fb = 1'b0; duty_hi = 1'b0; fb_run = 1'b1;
        reg_we = 1'b0; reg_addr = 5'd0; reg_wdata = 16'd0;
    endtask

    // a register write set up at a falling edge, taken at the next rising edge
    task automatic write_reg(input [4:0] a, input [15:0] d);
        @(negedge clk);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(posedge clk); #1;
        @(negedge clk);
        reg_we = 1'b0; reg_addr = 5'd0;
    endtask

    // lock windows closed: the detector's window ends while it runs
    integer lock_windows = 0;
    always @(posedge clk) if (dut.u_ld.en === 1'b1 && dut.u_ld.started === 1'b1 && dut.u_ld.win_end === 1'b1)
        lock_windows = lock_windows + 1;

    integer k;
    logic watching = 1'b0;
    always @(posedge clk or negedge clk) if (watching) begin
        #1;
        check_known("at a clock edge");
    end

    initial begin
        inputs_x();
        rst_n = 1'b0;                    // x -> 0 at time 0
        #1 check_defaults("1 ps after reset assertion");
        watching = 1'b1;
        // 1. in reset with x inputs
        for (k = 0; k < 6; k = k + 1) begin
            @(posedge clk); #1;
            check_defaults("at a rising edge in reset with x inputs");
        end
        // 2. release between edges, then the writes at R3, R4, R5
        @(negedge clk);
        inputs_valid();
        #400 rst_n = 1'b1;
        @(posedge clk); #1;              // R1
        @(posedge clk); #1;              // R2: the core leaves reset
        check_defaults("at the second edge after the release");
        // R3, R4: each write is set up at the falling edge before the edge
        @(negedge clk); reg_we = 1'b1; reg_addr = 5'h01; reg_wdata = {2'd0, 4'd3, 10'd77};  // PRESET
        @(posedge clk); #1;              // R3
        if (band !== 4'd3 || dac !== 10'd77) fail("the written presets are not shown after R3");
        @(negedge clk); reg_addr = 5'h00; reg_wdata = 16'h0023;   // preset mode, no trim, start
        @(posedge clk); #1;              // R4
        if (band !== 4'd3 || dac !== 10'd77 || dut.state !== 3'd7 || bias_fast !== 1'b1)
            fail("R4: not in BIAS with the presets");
        @(negedge clk); reg_we = 1'b0; reg_addr = 5'h10;
        @(posedge clk); #1;              // R5: the start, the filter loads the presets
        if (dac !== 10'd77 || gear !== 2'd0 || dut.state !== 3'd2 || bias_fast !== 1'b0)
            fail("the filter did not start from the preset code at R5 (or bias_fast is still high)");
        @(posedge clk); #1;               // R6, the first decision: early = 1, 77 + ki 7/4 + kp 32 = 110.75
        if (dac !== 10'd110) fail($sformatf("dac %0d at the first decision, expected 110", dac));
        // 3. running, through the first lock window's end
        // early changes a quarter period after each rising edge (away from the capture flop's
        // falling edge)
        for (k = 0; k < 400; k = k + 1) begin
            #799 early = k[1];
            @(posedge clk); #1;
        end
        #1;
        if (dut.state !== 3'd3 || lock_windows < 1)
            fail($sformatf("state %0d, %0d lock windows closed after 400 edges: expected TRACK (3) and at least 1",
                           dut.state, lock_windows));
        // 4. reset again between edges, inputs x
        @(negedge clk);
        #400 inputs_x();
        rst_n = 1'b0;
        #1 check_defaults("1 ps after the second reset assertion");
        for (k = 0; k < 4; k = k + 1) begin
            @(posedge clk); #1;
            check_defaults("at a rising edge in the second reset");
        end
        // 5. release in cold mode (the registers are back at their defaults)
        @(negedge clk);
        inputs_valid();
        #400 rst_n = 1'b1;
        for (k = 0; k < 2049; k = k + 1) @(posedge clk);
        #2;
        if (dut.state !== 3'd7 || bias_fast !== 1'b1)
            fail($sformatf("state %0d, bias_fast %b after R2049: expected BIAS (7) and 1", dut.state, bias_fast));
        @(posedge clk); #2;               // R2050: BIAS ends
        if (dut.state !== 3'd0 || bias_fast !== 1'b0)
            fail($sformatf("state %0d, bias_fast %b after R2050: expected IDLE (0) and 0", dut.state, bias_fast));
        for (k = 0; k < 58; k = k + 1) @(posedge clk);
        #2;
        if (dut.state !== 3'd1) fail($sformatf("state %0d after the cold release, expected 1 (band search)", dut.state));
        if (dut.u_bs.step !== 4'd1 || band[3] !== 1'b1 || band[2] !== 1'b1)
            fail($sformatf("band search step %0d, band %b after 2108 edges: expected step 1 and band 11xx (the first bit kept)",
                           dut.u_bs.step, band));
        watching = 1'b0;

        $display("x_outputs = %0d", x_bits);
        if (errors == 0) $display("PASS (%0d output checks)", checks);
        else             $display("FAIL: %0d failures", errors);
        $finish;
    end

    initial begin
        #(3200 * 4000);
        $display("FAIL: watchdog");
        $finish;
    end
endmodule
