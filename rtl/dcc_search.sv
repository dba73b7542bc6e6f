`timescale 1ps/1ps
// dcc_search: binary search of the duty corrector's trim code from duty_hi; on clk_ref,
// asynchronous active-low reset rst_n.
//
// Sense: duty_hi = 1 means the duty cycle of clk_out is above 50%. The corrector (dcc_trim) is
// built so that a LARGER trim code LOWERS the duty cycle (about 0.8 to 1.5 ps of one edge a code
// at 5 GHz, 0.4 to 0.75% of duty; monotonic); dcc_invert = 1 (register DCC) turns the decision
// round for a corrector built the other way.
//
// duty_hi comes from the duty detector (duty_det, compared on clk_ref's edge) through a kit cell:
// it is synchronised into clk_ref by two flops (duty_s2 is the value this module decides on).
//
// Search: the trim starts at the mid code 2^(TRIM_BITS-1) (32: the corrector's neutral setting,
// also the value out of reset). At the step of bit j the trial is the result so far with bit j
// set; after WAIT = 4 << dcc_wait reference cycles (the detector's averaging settles; 4 by
// default) the synchronised duty_hi is read, and the bit is kept when the duty is still above
// the detector's threshold at the trial (a larger code is needed to bring it down). TRIM_BITS
// steps (6 waits, 24 cycles or 77 ns at the default wait). At the default the decision that is
// read was made at the falling edge of clk_ref 1.5 reference periods (4.8 ns) after the trial's
// code left this module: duty_det settles within 0.1 % of duty in at most 2.5 ns after a 12 %
// step at every corner (blocks/duty_det.sp), so the default reads a settled decision; a larger
// wait (register DCC) is for a slower detector.
//
// The end is one-sided: the result is the largest code whose duty the detector reads as above
// its threshold (50% plus its offset), so the duty ends between the threshold and one code step
// above it (0 when even code 0 reads below, 2^TRIM_BITS - 1 when the top code still reads above).
// Kept on the merits: an end within half a step of the threshold needs to know which of the two
// codes around it is nearer, an amplitude that a sign-only detector does not give. Counting noisy
// reads at both codes needs a detector noise of the order of a step (an averaging detector's is a
// small fraction of one, so nearly every count ties); dithering the code between the two at the
// reference rate needs a detector that averages over many reference periods (duty_det settles in
// a few ns and follows each code). A sound nearer-side end needs an amplitude from the analog
// side: a half-weight code bit in dcc_trim (TRIM_BITS = 7 here, one more wait: the same as a step
// half as large) or a threshold in duty_det that the logic can shift by half a step (a port, and a
// shift that tracks the step over corners). The budget (docs/notes/dcc-search-end.md, % of duty at
// 5 GHz): the detector's error at 5 sigma (1.25 at a sigma of 0.25) plus the largest code step at
// the crossing (0.4 to 0.75, nonlinearity included) stays within 50 +- 2% with 0.2 of margin for a
// step up to 0.55 (1.1 ps); the corrector's largest figure, 1.5 ps, reaches 2.0 with none. The
// corrector's step at the crossing, not this end, is what the budget asks of the design.
//
// start (a pulse) sets the trim back to the mid code and begins the search from any state, done
// or busy: the sequencer gives it after lock (TRIM) and at a re-trim written in register DCC
// (seq.sv). It always starts from the centre, so that a re-trim ends where a first trim would,
// whatever the duty moved by: a shorter search around the present code (fewer bits) would hold
// only for a move it assumes, and would save at most five of the six waits (0.5 us at the
// default). Meanwhile the duty visits the trials, up to half the range from its end: a re-trim
// is for a link that idles. done (dcc_done) is set at the end and held until the next start or
// reset; it is low while the search runs.
// The wait's end compares with >= (a DCC write that shortens the wait ends it at the next edge).
// State: dstate, TRIM_BITS - 1 .. 0 the bit under trial (busy), TRIM_BITS done, TRIM_BITS + 1
// idle and not done (out of reset). trim and dstate are outputs or feed them and have a reset;
// the synchroniser and the timer are set before they are read (start clears the timer, and the
// first decision comes 4 << dcc_wait edges after it), so they have none.
module dcc_search #(
    parameter int TRIM_BITS = 6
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
    localparam int DW = $clog2(TRIM_BITS + 2);
    localparam logic [DW-1:0] D_DONE = DW'(TRIM_BITS), D_IDLE = DW'(TRIM_BITS + 1);

    logic          duty_s1, duty_s2;
    logic [DW-1:0] dstate;
    logic [8:0]    timer;
    logic [8:0]    wlen;
    logic          above;
    assign wlen  = (9'd4 << dcc_wait) - 9'd1;
    assign above = duty_s2 ^ dcc_invert;
    assign busy  = (dstate < D_DONE);
    assign done  = (dstate == D_DONE);

    always_ff @(posedge clk_ref) begin
        duty_s1 <= duty_hi;
        duty_s2 <= duty_s1;
        if (start || timer >= wlen) timer <= '0;
        else                        timer <= timer + 9'd1;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= MID;
            dstate <= D_IDLE;
        end else if (start) begin
            trim   <= MID;
            dstate <= DW'(TRIM_BITS - 1);
        end else if (busy && timer >= wlen) begin
            trim[dstate] <= above;
            if (dstate != '0) begin
                trim[dstate - 1'b1] <= 1'b1;
                dstate <= dstate - 1'b1;
            end else begin
                dstate <= D_DONE;
            end
        end
    end
endmodule
