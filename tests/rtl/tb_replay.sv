`timescale 1ps/1ps
// tb_replay: drives rtl/egal_ctrl.sv with a recorded stimulus and prints its outputs at every
// rising edge of clk_ref, for the edge-by-edge comparison with egal/ctrl.py (tests/test_ctrl.py).
//
// Stimulus file (plusarg +stim=FILE), one line a clk_ref edge k:
//   rst_n early m duty_hi we addr wdata
// The line's levels are applied 1 ps before the falling edge before edge k (rst_n too: a release
// or an assertion happens there), so that egal_ctrl's falling-edge capture flop takes early's new
// level at that falling edge (the model's early at edge k), and m fb rising edges are placed before
// that falling edge, in the high phase after edge k-1, at 250, 750, 1250 ... ps after edge k-1 (fb
// has a 100 ps high time): m is what fb_counter's first flop, on the falling edge, adds to its count
// there. For m > 3 the clock's high phase is stretched to hold them (a reference that stopped while
// fb ran on).
// Output (plusarg +out=FILE), one line an edge, 100 ps after it:
//   k word rdata     word = {bias_fast, gear, dcc_done, cal_fail, lol, lock, trim, band, dac}
module tb_replay;
    logic        clk = 1'b0, rst_n = 1'b0, early = 1'b0, fb = 1'b0, duty_hi = 1'b0, we = 1'b0;
    logic [4:0]  addr = 5'd0;
    logic [15:0] wdata = 16'd0;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire  [9:0]  dac;
    wire  [5:0]  trim;
    wire  [1:0]  gear;
    wire         lock, lol, cal_fail, dcc_done, bias_fast;

    egal_ctrl dut (
        .clk_ref(clk), .rst_n(rst_n), .early(early), .fb(fb), .duty_hi(duty_hi),
        .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
        .band(band), .dac(dac), .trim(trim), .gear(gear), .lock(lock), .lol(lol),
        .cal_fail(cal_fail), .dcc_done(dcc_done), .bias_fast(bias_fast)
    );

    integer fi, fo, r, k, v_rst, v_early, v_m, v_duty, v_we, v_addr, v_wdata, j;
    reg [8*256-1:0] stim, outf;

    initial begin
        if (!$value$plusargs("stim=%s", stim) || !$value$plusargs("out=%s", outf)) begin
            $display("FAIL: +stim and +out are needed");
            $finish;
        end
        fi = $fopen(stim, "r");
        fo = $fopen(outf, "w");
        if (fi == 0 || fo == 0) begin
            $display("FAIL: cannot open the stimulus or the output file");
            $finish;
        end
        rst_n = 1'b1;
        #0 rst_n = 1'b0;
        k = 0;
        #100;                        // clk starts low, falls (again) at 1600, rises at 3200 k + 3200
        while (!$feof(fi)) begin
            r = $fscanf(fi, "%d %d %d %d %d %d %d\n", v_rst, v_early, v_m, v_duty, v_we, v_addr, v_wdata);
            if (r != 7) begin
                if (!$feof(fi)) $display("FAIL: stimulus line %0d is garbled", k);
                break;
            end
            // the high phase after edge k-1 (100 ps after it): this line's fb edges
            for (j = 0; j < ((v_m > 3) ? v_m : 3); j = j + 1) begin
                #150;
                if (j < v_m) fb = 1'b1;
                #100 fb = 1'b0;
                if (j + 1 < ((v_m > 3) ? v_m : 3)) #250;
                else                                #249;
            end
            // the levels, 1 ps before the falling edge, so that egal_ctrl's falling-edge capture
            // flop takes early's new level at this falling edge (the model's early at edge k)
            rst_n = v_rst[0]; early = v_early[0]; duty_hi = v_duty[0]; we = v_we[0];
            addr = v_addr[4:0]; wdata = v_wdata[15:0];
            #1 clk = 1'b0;           // falling edge
            #1600;
            clk = 1'b1;              // rising edge k
            #100;
            $fwrite(fo, "%0d %0d %0d\n", k, {bias_fast, gear, dcc_done, cal_fail, lol, lock, trim, band, dac}, rdata);
            k = k + 1;
        end
        $fclose(fo);
        $display("PASS (%0d edges)", k);
        $finish;
    end
endmodule
