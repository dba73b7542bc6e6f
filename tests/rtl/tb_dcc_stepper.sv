`timescale 1ps/1ps
// tb_dcc_stepper: bench dcc's trim stepper (benches/dcc_stepper.sv) against the logic's dcc_search
// (rtl/dcc_search.sv). One pair for every threshold k from 0 to 64, each module closed around its own
// duty function of its code: the duty is above 50% for codes below k (a larger code lowers the duty),
// so that k = 0 has no code above and k = 64 every code. Each dcc_search must end on the largest code
// read above (0 where there is none), each stepper on the same code as its dcc_search, with done.
// Prints PASS, or a FAIL line for each k that differs.
module tb_dcc_stepper;
    localparam int TB = 6;
    localparam int T = 3200;
    reg clk = 0, rst_n = 0, start = 0;
    integer fails = 0, n;
    always #(T/2) clk = ~clk;
    wire [64:0] s_done, p_done;
    wire [TB-1:0] s_trim [0:64];
    wire [TB-1:0] p_trim [0:64];
    genvar g;
    generate
        for (g = 0; g <= 64; g = g + 1) begin : pair
            wire [TB:0] pout;
            wire busy;
            wire s_hi = ({1'b0, s_trim[g]} < 7'(g));
            wire p_hi = ({1'b0, pout[TB-1:0]} < 7'(g));
            dcc_search #(.TRIM_BITS(TB)) u_s (.clk_ref(clk), .rst_n(rst_n), .start(start), .duty_hi(s_hi),
                .dcc_wait(3'd0), .dcc_invert(1'b0), .trim(s_trim[g]), .busy(busy), .done(s_done[g]));
            dcc_stepper #(.TRIM_BITS(TB)) u_p (.din({p_hi, clk}), .dout(pout));
            assign p_trim[g] = pout[TB-1:0];
            assign p_done[g] = pout[TB];
        end
    endgenerate
    initial begin
        @(negedge clk); rst_n = 1;
        @(negedge clk); start = 1;
        @(negedge clk); start = 0;
        repeat (TB * 4 * 2 + 20) @(posedge clk);
        for (n = 0; n <= 64; n = n + 1) begin
            if (s_done[n] !== 1'b1 || s_trim[n] !== ((n == 0) ? 6'd0 : 6'(n - 1))) begin
                $display("FAIL: k=%0d dcc_search ended at %0d (done %b), expected %0d", n, s_trim[n], s_done[n],
                         (n == 0) ? 0 : n - 1);
                fails = fails + 1;
            end
            if (p_done[n] !== 1'b1 || p_trim[n] !== s_trim[n]) begin
                $display("FAIL: k=%0d stepper ended at %0d (done %b), dcc_search at %0d", n, p_trim[n], p_done[n],
                         s_trim[n]);
                fails = fails + 1;
            end
        end
        if (fails == 0) $display("PASS (65 thresholds, stepper and dcc_search on the same code)");
        $finish;
    end
endmodule
