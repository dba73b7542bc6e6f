`timescale 1ps/1ps
// tb_capture: self-checking Icarus bench of egal_ctrl's capture of early on clk_ref's falling edge.
//
// Two copies of egal_ctrl run side by side from the same reset, register writes and fb (preset mode,
// no trim: band search skipped, the filter decides at every edge and the lock detector runs). Copy a
// sees each decision from a quarter period after a rising edge to the next quarter period (stable
// at the falling edge and at the rising edge). Copy b sees the same level up to 200 ps after the
// falling edge, then its complement up to the rising edge and 800 ps past it: a detector's output that
// changes after the falling edge. The decision that the logic acts on is the level at the falling
// edge, so every output (band, dac, trim, gear, lock, lol, cal_fail, dcc_done, the register port)
// must agree at every rising edge. A copy that reads early at the rising edge acts on the complement
// and its code goes the other way at the first decision.
module tb_capture;
    logic        clk = 1'b0;
    logic        rst_n;
    logic        early_a, early_b, fb, duty_hi;
    logic        reg_we;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] rdata_a, rdata_b;
    logic [3:0]  band_a, band_b;
    logic [9:0]  dac_a, dac_b;
    logic [5:0]  trim_a, trim_b;
    logic [1:0]  gear_a, gear_b;
    logic        lock_a, lock_b, lol_a, lol_b, cf_a, cf_b, dd_a, dd_b;

    egal_ctrl dut_a (
        .clk_ref(clk), .rst_n(rst_n), .early(early_a), .fb(fb), .duty_hi(duty_hi),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(rdata_a),
        .band(band_a), .dac(dac_a), .trim(trim_a), .gear(gear_a), .lock(lock_a), .lol(lol_a),
        .cal_fail(cf_a), .dcc_done(dd_a)
    );
    egal_ctrl dut_b (
        .clk_ref(clk), .rst_n(rst_n), .early(early_b), .fb(fb), .duty_hi(duty_hi),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(rdata_b),
        .band(band_b), .dac(dac_b), .trim(trim_b), .gear(gear_b), .lock(lock_b), .lol(lol_b),
        .cal_fail(cf_b), .dcc_done(dd_b)
    );

    always #1600 clk = ~clk;   // 312.5 MHz
    // fb: one rising edge a reference cycle, 400 ps after each falling edge (a locked count)
    initial fb = 1'b0;
    always @(negedge clk) begin
        #400 fb = 1'b1;
        #100 fb = 1'b0;
    end

    integer errors = 0, checks = 0, moves = 0, k;
    logic [31:0] lfsr = 32'h1234_5678;
    logic        level;
    logic [9:0]  dac_prev;

    initial begin
        rst_n = 1'b0; early_a = 1'b0; early_b = 1'b0; duty_hi = 1'b0;
        reg_we = 1'b0; reg_addr = 5'd0; reg_wdata = 16'd0;
        repeat (3) @(posedge clk);
        #800 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        // PRESET (band 3, code 300), then CTRL: preset mode, no trim, start
        #800 reg_we = 1'b1; reg_addr = 5'h01; reg_wdata = {2'd0, 4'd3, 10'd300};
        @(posedge clk);
        #800 reg_addr = 5'h00; reg_wdata = 16'h0023;
        @(posedge clk);
        #800 reg_we = 1'b0; reg_addr = 5'h10;
        dac_prev = dac_a;
        for (k = 0; k < 1200; k = k + 1) begin
            // a quarter period after the rising edge: the next decision, on both copies
            lfsr  = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            // mostly alternating (a loop at its tie), now and then a run
            level = (k < 400) ? k[0] : (lfsr[3:0] == 4'd0) ? ~level : (lfsr[5:4] == 2'd0) ? level : ~level;
            early_a = level;
            early_b = level;
            // 200 ps after the falling edge, copy b's detector output turns over
            #1000 early_b = ~level;
            @(posedge clk); #1;
            checks = checks + 1;
            if ({rdata_a, band_a, dac_a, trim_a, gear_a, lock_a, lol_a, cf_a, dd_a} !==
                {rdata_b, band_b, dac_b, trim_b, gear_b, lock_b, lol_b, cf_b, dd_b}) begin
                errors = errors + 1;
                if (errors <= 5)
                    $display("FAIL: edge %0d: copy a dac %0d gear %0d lock %0d, copy b dac %0d gear %0d lock %0d",
                             k, dac_a, gear_a, lock_a, dac_b, gear_b, lock_b);
            end
            if (dac_a !== dac_prev) moves = moves + 1;
            dac_prev = dac_a;
            #799;
        end
        // the copies must have run: the code moved and the filter shifted gear
        if (moves < 100) begin
            errors = errors + 1;
            $display("FAIL: the code moved at only %0d edges", moves);
        end
        if (gear_a == 2'd0) begin
            errors = errors + 1;
            $display("FAIL: the filter never left gear 0");
        end
        $display("edges %0d, code moves %0d, gear %0d, lock %0d", checks, moves, gear_a, lock_a);
        if (errors == 0) $display("PASS (%0d edges compared)", checks);
        else             $display("FAIL: %0d failures", errors);
        $finish;
    end
endmodule
