`timescale 1ps/1ps
// dcc_search: binary search of the duty corrector's trim code from duty_hi; on clk_ref,
// asynchronous active-low reset rst_n.
//
// Sense: duty_hi = 1 means the duty cycle of clk_out is above 50%. The corrector (dcc_trim) is
// to be built so that a LARGER trim code LOWERS the duty cycle; dcc_invert = 1 (register DCC)
// turns the decision round for a corrector built the other way.
//
// duty_hi comes from the duty detector, clocked by the oscillator's clock: it is synchronised
// into clk_ref by two flops (duty_s2 is the value this module decides on).
//
// Search: the trim starts at the mid code 2^(TRIM_BITS-1) (the corrector's neutral setting,
// also the value out of reset). At the step of bit j the trial is the result so far with bit j
// set; after WAIT = 4 << dcc_wait reference cycles (the detector's averaging settles; 32 by
// default) the synchronised duty_hi is read, and the bit is kept when the duty is still above
// 50% at the trial (a larger code is needed to bring it down). TRIM_BITS steps: the result is
// the largest code whose duty is above 50%, within one code step (at most 6 ps of edge) of 50%.
// done (dcc_done) is set at the end and held until the next start or reset; start is a pulse.
module dcc_search #(
    parameter int TRIM_BITS = 5
) (
    input  logic                 clk_ref,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic                 duty_hi,
    input  logic [2:0]           dcc_wait,
    input  logic                 dcc_invert,
    output logic [TRIM_BITS-1:0] trim,
    output logic                 busy,
    output logic                 done
);
    localparam logic [TRIM_BITS-1:0] MID = 1 << (TRIM_BITS - 1);

    logic       duty_s1, duty_s2;
    logic [3:0] idx;
    logic [9:0] timer;
    logic [9:0] wlen;
    logic       above;
    assign wlen  = (10'd4 << dcc_wait) - 10'd1;
    assign above = duty_s2 ^ dcc_invert;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            duty_s1 <= 1'b0;
            duty_s2 <= 1'b0;
        end else begin
            duty_s1 <= duty_hi;
            duty_s2 <= duty_s1;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            trim  <= MID;
            busy  <= 1'b0;
            done  <= 1'b0;
            idx   <= 4'(TRIM_BITS - 1);
            timer <= '0;
        end else if (start) begin
            trim  <= MID;
            busy  <= 1'b1;
            done  <= 1'b0;
            idx   <= 4'(TRIM_BITS - 1);
            timer <= '0;
        end else if (busy) begin
            if (timer == wlen) begin
                timer     <= '0;
                trim[idx] <= above;
                if (idx != 4'd0) begin
                    trim[idx - 4'd1] <= 1'b1;
                    idx <= idx - 4'd1;
                end else begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else begin
                timer <= timer + 10'd1;
            end
        end
    end
endmodule
