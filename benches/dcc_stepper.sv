`timescale 1ps/1ps
// dcc_stepper: SIMULATION-ONLY trim search of bench dcc, run by Icarus inside ngspice's d_cosim
// (simulation="ivlng"). Not synthesised and not part of the IP: it steps the corrector's trim code
// as the logic's dcc_search (rtl/dcc_search.sv) does, with a shorter wait, so that one transient a
// mismatch seed holds the whole search.
//
// The search is dcc_search's: the trim starts at the centre code 2^(TRIM_BITS-1); at the step of
// bit j (MSB first) the trial is the result so far with bit j set, and after the wait the bit is kept
// when the duty detector says the duty is still above 50% (duty_hi = 1: a larger code is needed to
// bring it down, a larger code lowering the duty). TRIM_BITS steps; the result is the largest code
// whose duty the detector reads above 50%. tests/rtl/tb_dcc_stepper.sv checks, for a duty threshold at
// every code, that this module ends on the same code as rtl/dcc_search.sv.
//
// What differs from dcc_search, and why:
//   - the wait: dcc_search waits 4 << dcc_wait reference cycles a bit (at least 4) and decides on
//     duty_hi through a two-flop synchroniser on clk_ref's rising edge, because the detector is a
//     block of its own timing. Here the bench knows the detector's timing (blocks/duty_det.sp): it
//     reads duty_hi +sample_ps=D ps (default 0) after an edge of clk_ref (+sample_fall=1: the falling
//     edge; 0, the default: the rising edge), with no synchroniser, and sets the next trial code at
//     that moment: with the edge on which the detector decides and D past its output's delay, the
//     detector has a whole period less D to settle on each trial. +wait=N (default 1): N reference
//     periods a bit.
//   - the start: +start_ps=T (default 8000): the first trial is set at the first sampling edge after
//     T ps (the d2s's AC coupling and the detector's averages have settled from the start first). A
//     time, not an edge count: clk_ref may glitch while the analog half powers up from the bench's
//     initial conditions.
// One input vector and one output vector (d_cosim matches a bracket list from the most significant
// bit down):
//   din  = {duty_hi, clk_ref}          din[0] = clk_ref
//   dout = {done, trim[TRIM_BITS-1:0]} dout[TRIM_BITS] = done (high once the last bit is decided)
// Inputs count as 1 only when they are a clean 1 (adc_bridge may pass through UNKNOWN).
module dcc_stepper #(
    parameter int TRIM_BITS = 6
) (
    input  [1:0]           din,
    output [TRIM_BITS:0]   dout
);
    integer wait_cycles = 1;
    integer start_ps    = 8000;
    integer sample_fall = 0;
    integer sample_ps   = 0;
    integer bit_ix;
    integer waited;
    reg [TRIM_BITS-1:0] trim;
    reg done;
    reg busy;
    wire clk_ref = (din[0] === 1'b1);
    wire duty_hi = (din[1] === 1'b1);
    wire sample  = sample_fall ? ~clk_ref : clk_ref;
    assign dout = {done, trim};

    initial begin
        if (!$value$plusargs("wait=%d", wait_cycles)) wait_cycles = 1;
        if (!$value$plusargs("start_ps=%d", start_ps)) start_ps = 8000;
        if (!$value$plusargs("sample_fall=%d", sample_fall)) sample_fall = 0;
        if (!$value$plusargs("sample_ps=%d", sample_ps)) sample_ps = 0;
        if (sample_ps < 0) sample_ps = 0;
        if (wait_cycles < 1) wait_cycles = 1;
        trim   = 1 << (TRIM_BITS - 1);
        done   = 1'b0;
        busy   = 1'b0;
        bit_ix = TRIM_BITS - 1;
        waited = 0;
        $display("dcc_stepper: wait=%0d start_ps=%0d sample_fall=%0d sample_ps=%0d trim_bits=%0d", wait_cycles,
                 start_ps, sample_fall, sample_ps, TRIM_BITS);
    end

    always @(posedge sample) begin
        #(sample_ps);
        if (!busy && !done && $time >= start_ps) begin
            // the first trial: the centre code, whose MSB is set
            busy   = 1'b1;
            waited = 0;
            trim   = 1 << (TRIM_BITS - 1);
            $display("dcc_stepper: first trial at %0d ps", $time);
        end else if (busy) begin
            waited = waited + 1;
            if (waited >= wait_cycles) begin
                waited = 0;
                trim[bit_ix] = duty_hi;
                $display("dcc_stepper: bit %0d duty_hi=%0d", bit_ix, duty_hi);
                if (bit_ix == 0) begin
                    busy = 1'b0;
                    done = 1'b1;
                    $display("dcc_stepper: done trim=%0d at %0d ps", trim, $time);
                end else begin
                    bit_ix = bit_ix - 1;
                    trim[bit_ix] = 1'b1;
                end
            end
        end
    end
endmodule
