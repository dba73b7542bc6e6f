`timescale 1ps/1ps
// tb_pi_filter: self-checking Icarus bench of rtl/pi_filter.sv (DAC_BITS = 8, F = 16).
// A reference model in integers (below) is stepped with the filter and compared at every edge
// (code, gear, integrator, rails); on top of that, each phase checks values worked out by hand:
//   A  constant early = 1, kp = 4 codes (field e.m = 19.0), ki = 1 code (17.0): 100 -> 105, then +1;
//      one late decision then (gear 0's first sign change: a quarter of the move kept) gives 97
//   B  kp = 1 code (17.0), ki = 1/4 code (15.0): the dithered ramp, exact codes
//   C  saturation at 255 (no wrap, the integrator frozen at 255 << 16; one late decision, the
//      first sign change, from 240 + 15 / 4 less kp + ki: 238); rail_hi
//   D  saturation at 0 (frozen at 0; one early decision from 10 - 10 / 4: 12); rail_lo
//   E  gear shift: gear 0 on a whole period of its limit cycle (from an up change to the next,
//      4 to 16 decisions: a run, alternating decisions (periods of 2), a period of 3 and one of 17
//      never shift, the first up change only starts a period, one of 16 shifts), windows of 16
//      and 32 decisions in gears 1, 2; alternating decisions shift one gear a window up to 3; a
//      window with net 2 and only 2 sign changes does not shift; gear_rst and load return to 0,
//      and after gear_rst a period starts afresh; gear_ret returns to gear 2 keeping the
//      integrator (integ_code its whole codes); gear_force holds the gear
//   F  delta-sigma: the mean of code over 256 edges equals the mean of the integrator within
//      1/256 code (kp 14.2 = 3/16 code, ki 11.1 = 5/256: quarter-octave mantissas); en = 0 holds
//   G  the shifts' transfers: kp 8 codes (20.0), ki 0 (the integrator at 128, pc0 128): gear 0's
//      periods 1 1 1 0 (codes 136 136 136 120, pdev 16) and 1 1 1 1 1 0 (five 136, one 120, pdev
//      32) shift with the integrator at their mean, 132 << 16 exactly and 128 << 16 + 32 * 43 *
//      256 = 8740864 (133.375 codes: the table's round(2^8 / 6) = 43); then kp 1/2 code (16.0), ki 1/64 (11.0): gear 1's window of 16
//      with net -2 shifts with its step alone (no transfer); a window shortened by a SHIFT change
//      in mid-window (gear 2's 32 to 8 decisions, with 20 taken) ends at the next decision
//   H  the largest gain fields (kp = ki = 127: e clamped to IW = 24, m = 3, each step 7 * 2^21,
//      1.75 * 2^(IW-1), 224 codes; and kp = ki = 97: e = 24, m = 1, 160 codes) with the
//      integrator at or near the top (early = 1: the code clamps at 255, never wraps to 0;
//      early = 0: it falls to 0) and at or near the bottom (early = 0: 0; early = 1: 255)
//   I  gear 0's first sign change after a load (kp 4, ki 1 codes): 1 1 1 0 from 100 gives
//      100 + 3 / 4 less 1, integ 99.75, code 95, and the next sign change none (integ 100.75,
//      code 105); 0 0 0 1 (an up change first) 100 - 3 / 4 + 1 = 100.25, code 104, and the period
//      it starts has pc0 = 100 (the integrator's code) and closes; the floor of a negative quarter (ki one unit of 2^-16: three
//      late decisions, then early: integ 100 << 16 exactly, not one unit above); none after a gear
//      reset (1 1, gear_rst, 1 0: integ 102, code 98) nor with the gear forced to 1 (integ 102)
// The filter gives its code as code_d with code_we; the bench registers it (code), as egal_ctrl's
// output register does.
// Prints "FAIL: ..." for each failure and "PASS" at the end when there was none.
module tb_pi_filter;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       early = 1'b0, en = 1'b0, load = 1'b0, gear_rst = 1'b0, gear_ret = 1'b0;
    logic [7:0] load_code = 8'd0;
    logic [6:0] kpg [0:3];
    logic [6:0] kig [0:3];
    logic [2:0] shift_win = 3'd3;
    logic [3:0] shift_net = 4'd2, shift_chg = 4'd3;
    logic       gear_force_en = 1'b0;
    logic [1:0] gear_force = 2'd0;
    wire  [7:0] code_d;
    wire        code_we;
    logic [7:0] code;
    wire  [1:0] gear;
    wire        rail_lo, rail_hi, prev_early;
    wire  [7:0] integ_code;

    pi_filter #(.DAC_BITS(8)) dut (
        .clk_ref(clk), .rst_n(rst_n), .early(early), .en(en), .load(load), .load_code(load_code),
        .gear_rst(gear_rst), .gear_ret(gear_ret), .kp(kpg[gear]), .ki(kig[gear]), .shift_win(shift_win),
        .shift_net(shift_net), .shift_chg(shift_chg), .gear_force_en(gear_force_en),
        .gear_force(gear_force), .code_d(code_d), .code_we(code_we), .gear(gear),
        .prev_early(prev_early), .rail_lo(rail_lo), .rail_hi(rail_hi), .integ_code(integ_code)
    );
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)       code <= 8'd0;
        else if (code_we) code <= code_d;
    end

    always #1600 clk = ~clk;

    integer errors = 0, n_edges = 0;
    localparam integer IMAX = 255 * 65536;

    // ---------------- reference model ----------------
    integer m_integ, m_err, m_code, m_gear, m_prev, m_have, m_w, m_net, m_chg;
    integer m_pc0, m_pdev, m_pstart;       // gear 0's period: first code, sum of (code - it), started
    integer m_unw;                         // gear 0's first sign change since the load is still to come

    function automatic integer recip(input integer n);    // round(2^8 / n), halves up
        recip = ((512 / n) + 1) / 2;
    endfunction

    function automatic integer stepsz(input integer g);
        integer e;
        e = g / 4;
        if (e > 24) e = 24;
        stepsz = (e == 0) ? 0 : (((4 + g % 4) << (e - 1)) / 4);
    endfunction

    task automatic model_load(input integer p);
        m_integ = p * 65536; m_err = 0; m_code = p; m_gear = gear_force_en ? gear_force : 0; m_have = 0; m_prev = 0;
        m_w = 0; m_net = 0; m_chg = 0; m_pstart = 0; m_pc0 = p; m_unw = 1;
    endtask

    task automatic model_step(input integer e);
        integer s, t, y, v, nn, cc, up, base;
        longint tr;
        s = e ? 1 : -1;
        base = m_integ;
        // gear 0's first sign change after a load: a quarter of the move since the load (floor)
        if (!gear_force_en && m_gear == 0 && m_unw && m_have && e != m_prev)
            base = m_pc0 * 65536 + ((m_integ - m_pc0 * 65536) >>> 2);
        if (m_have && e != m_prev) m_unw = 0;
        t = base + s * stepsz(kig[m_gear]);
        if (t > IMAX) t = IMAX;
        if (t < 0) t = 0;
        m_integ = t;
        y = t + s * stepsz(kpg[m_gear]);
        if (y > IMAX) y = IMAX;
        if (y < 0) y = 0;
        v = y + m_err;
        m_code = v / 65536;
        m_err = v % 65536;
        nn = m_net + s;
        cc = m_chg + ((m_have && e != m_prev) ? 1 : 0);
        up = (m_have && e && !m_prev) ? 1 : 0;
        m_prev = e; m_have = 1;
        if (gear_force_en) begin
            m_gear = gear_force; m_w = 0; m_net = 0; m_chg = 0; m_pstart = 0;
        end else if (m_gear == 0) begin
            // gear 0: an up change closes a period; 4 to 16 decisions shift to the period's mean code
            if (up && m_pstart && m_w >= 4 && m_w <= 16) begin
                tr = longint'(m_pc0) * 65536 + longint'(m_pdev) * recip(m_w) * 256;
                if (tr > IMAX) tr = IMAX;
                if (tr < 0) tr = 0;
                m_integ = tr;
                m_gear = 1; m_w = 0; m_pstart = 0;
            end else if (up) begin
                // a period starts: pc0 the integrator's code after this step, pdev this code less it
                m_w = 1; m_pc0 = m_integ / 65536; m_pdev = m_code - m_pc0; m_pstart = 1;
            end else begin
                if (m_w < 255) m_w = m_w + 1;
                m_pdev = m_pdev + m_code - m_pc0;            // 13 bits signed at DAC_BITS = 8
                if (m_pdev >= 4096) m_pdev = m_pdev - 8192;
                if (m_pdev < -4096) m_pdev = m_pdev + 8192;
            end
            m_net = 0; m_chg = 0;
        end else if (m_w >= (2 << (((shift_win + m_gear) > 7) ? 7 : (shift_win + m_gear))) - 1) begin
            // (|net| compared as integers: shift_net is unsigned, and -nn against it would be too)
            if ((nn <= integer'(shift_net) && -nn <= integer'(shift_net)) && cc >= shift_chg && m_gear != 3)
                m_gear = m_gear + 1;                         // the integrator keeps its step: no transfer
            m_w = 0; m_net = 0; m_chg = 0;
        end else begin
            m_w = m_w + 1; m_net = nn; m_chg = cc;
        end
    endtask

    task automatic fail(input string what);
        errors = errors + 1;
        $display("FAIL: edge %0d: %s", n_edges, what);
    endtask

    task automatic compare_model();
        if (code !== m_code[7:0])      fail($sformatf("code %0d, model %0d", code, m_code));
        if (gear !== m_gear[1:0])      fail($sformatf("gear %0d, model %0d", gear, m_gear));
        if (dut.integ !== m_integ[23:0]) fail($sformatf("integrator %0d, model %0d", dut.integ, m_integ));
        if (rail_hi !== (m_integ == IMAX)) fail("rail_hi differs from the model");
        if (rail_lo !== (m_integ == 0))    fail("rail_lo differs from the model");
    endtask

    task automatic step(input logic e);
        @(negedge clk);
        load = 1'b0; gear_rst = 1'b0; gear_ret = 1'b0; en = 1'b1; early = e;
        @(posedge clk); #1;
        n_edges = n_edges + 1;
        model_step(e);
        compare_model();
    endtask

    task automatic preset(input integer p);
        @(negedge clk);
        load = 1'b1; load_code = p[7:0]; en = 1'b1;
        @(posedge clk); #1;
        n_edges = n_edges + 1;
        model_load(p);
        compare_model();
    endtask

    task automatic gains_all(input integer kp, input integer ki);
        integer g;
        for (g = 0; g < 4; g = g + 1) begin kpg[g] = kp[6:0]; kig[g] = ki[6:0]; end
    endtask

    integer k, prev_code, i0, e;
    integer rampA [0:7];
    integer rampB [0:11];
    longint sum_code, sum_integ;

    initial begin
        rampA = '{105, 106, 107, 108, 109, 110, 111, 112};
        rampB = '{101, 101, 102, 102, 102, 103, 103, 103, 103, 103, 104, 104};
        gains_all(0, 0);
        rst_n = 1'b0;
        #100;
        if (code !== 8'd0 || gear !== 2'd0) fail("outputs not 0 in reset");
        repeat (2) @(posedge clk);
        #800 rst_n = 1'b1;

        // A
        gains_all(76, 68);
        shift_win = 3'd7; shift_net = 4'd0; shift_chg = 4'd15;   // no shift in A..D, F
        preset(100);
        for (k = 0; k < 8; k = k + 1) begin
            step(1'b1);
            if (code !== rampA[k][7:0]) fail($sformatf("A: code %0d, expected %0d", code, rampA[k]));
        end
        step(1'b0);   // the first sign change: 100 + (108 - 100) / 4 = 102, integ 101, y = 97
        if (code !== 8'd97 || dut.integ !== 24'(101 * 65536))
            fail($sformatf("A: code %0d after one late decision, expected 97", code));

        // B
        gains_all(68, 60);
        preset(100);
        for (k = 0; k < 12; k = k + 1) begin
            step(1'b1);
            if (code !== rampB[k][7:0]) fail($sformatf("B: code %0d, expected %0d", code, rampB[k]));
        end

        // C
        gains_all(76, 68);
        preset(240);
        prev_code = 240;
        for (k = 0; k < 40; k = k + 1) begin
            step(1'b1);
            if (code < prev_code) fail("C: the code fell (wrap?)");
            prev_code = code;
        end
        if (code !== 8'd255 || rail_hi !== 1'b1) fail("C: not at the top rail");
        step(1'b0);   // 240 + (255 - 240) / 4 = 243.75, integ 242.75, y 238.75
        if (code !== 8'd238 || dut.integ !== 24'd15908864)
            fail($sformatf("C: code %0d after one late decision, expected 238", code));

        // D
        preset(10);
        for (k = 0; k < 30; k = k + 1) step(1'b0);
        if (code !== 8'd0 || rail_lo !== 1'b1) fail("D: not at the bottom rail");
        step(1'b1);   // 10 + (0 - 10) / 4 = 7.5, integ 8.5, y 12.5
        if (code !== 8'd12 || dut.integ !== 24'd557056)
            fail($sformatf("D: code %0d after one early decision, expected 12", code));

        // E: gear 0 shifts on a period of 4 to 16 decisions; windows of 16, 32 in gears 1, 2
        // (shift_win = 2)
        gains_all(52, 20);
        shift_win = 3'd2; shift_net = 4'd2; shift_chg = 4'd3;
        preset(128);
        for (k = 0; k < 8; k = k + 1) step(1'b1);           // a run: no sign change, no shift
        if (gear !== 2'd0) fail("E: a run of equal decisions shifted the gear");
        for (k = 0; k < 8; k = k + 1) step(k[0]);           // 0 1 0 1 ... 1: periods of 2
        if (gear !== 2'd0) fail("E: alternating decisions (periods of 2) shifted the gear");
        step(1'b0); step(1'b0); step(1'b1);                 // 1 0 0 | 1: a period of 3
        if (gear !== 2'd0) fail("E: a period of 3 decisions shifted the gear");
        for (k = 0; k < 16; k = k + 1) step(k < 7);         // (the 1 above) 1 x7, 0 x9: 17
        step(1'b1);
        if (gear !== 2'd0) fail("E: a period of 17 decisions shifted the gear");
        for (k = 0; k < 15; k = k + 1) step(k < 7);         // (the 1 above) 1 x7, 0 x8: 16
        if (gear !== 2'd0) fail("E: gear 0 shifted inside a period");
        step(1'b1);                                          // the up change that closes it
        if (gear !== 2'd1) fail("E: a period of 16 decisions did not shift the gear");
        for (k = 0; k < 15; k = k + 1) step(k[0]);
        if (gear !== 2'd1) fail("E: gear 1 shifted before its 16th decision");
        step(1'b1);
        if (gear !== 2'd2) fail("E: second shift missing");
        // net 2 with 2 sign changes over gear 2's 32: 16 ones, 15 zeros, 1 one
        for (k = 0; k < 32; k = k + 1) begin
            e = (k < 16) ? 1 : ((k < 31) ? 0 : 1);
            step(e[0]);
        end
        if (gear !== 2'd2) fail("E: a window with 2 sign changes shifted the gear");
        for (k = 0; k < 32; k = k + 1) step(k[0]);
        if (gear !== 2'd3) fail("E: third shift missing");
        for (k = 0; k < 64; k = k + 1) step(k[0]);
        if (gear !== 2'd3) fail("E: the gear went past 3");
        @(negedge clk); gear_rst = 1'b1; en = 1'b1; i0 = dut.integ;
        @(posedge clk); #1;
        n_edges = n_edges + 1;
        m_gear = 0; m_have = 0; m_w = 0; m_net = 0; m_chg = 0; m_pstart = 0; m_unw = 0;
        if (gear !== 2'd0 || dut.integ !== i0[23:0]) fail("E: gear_rst did not return to gear 0 keeping the integrator");
        compare_model();
        step(1'b1); step(1'b0); step(1'b1);                 // after gear_rst: the first up change
        step(1'b1); step(1'b0); step(1'b0);                 // starts a period (1 1 0 0) ...
        if (gear !== 2'd0) fail("E: gear 0 shifted on the first up change after gear_rst");
        step(1'b1);                                          // ... which this up change closes
        if (gear !== 2'd1) fail("E: a period of 4 decisions after gear_rst did not shift the gear");
        compare_model();
        @(negedge clk); gear_ret = 1'b1; en = 1'b1; i0 = dut.integ;
        @(posedge clk); #1;
        n_edges = n_edges + 1;
        m_gear = 2; m_have = 0; m_w = 0; m_net = 0; m_chg = 0; m_pstart = 0; m_unw = 0;
        if (gear !== 2'd2 || dut.integ !== i0[23:0]) fail("E: gear_ret did not return to gear 2 keeping the integrator");
        if (integ_code !== i0[23:16]) fail("E: integ_code is not the integrator's whole codes");
        compare_model();
        gear_force_en = 1'b1; gear_force = 2'd2;
        for (k = 0; k < 40; k = k + 1) begin
            step(k[0]);
            if (gear !== 2'd2) fail("E: gear_force did not hold gear 2");
        end
        gear_force_en = 1'b0;
        preset(128);
        if (gear !== 2'd0) fail("E: load did not return the gear to 0");

        // F
        gains_all(58, 45);
        shift_win = 3'd7; shift_net = 4'd0; shift_chg = 4'd15;
        preset(77);
        for (k = 0; k < 37; k = k + 1) step(1'b1);
        sum_code = 0; sum_integ = 0;
        for (k = 0; k < 256; k = k + 1) begin
            step(k[0]);
            sum_code  = sum_code + code;
            sum_integ = sum_integ + dut.integ;
        end
        if (65536 * 256 * sum_code - 256 * sum_integ > 65536 * 256 ||
            256 * sum_integ - 65536 * 256 * sum_code > 65536 * 256)
            fail($sformatf("F: mean code %0.5f, mean integrator %0.5f", sum_code / 256.0, sum_integ / 65536.0 / 256.0));
        else
            $display("F: mean(code) = %0.6f, mean(integ) = %0.6f", sum_code / 256.0, sum_integ / 65536.0 / 256.0);
        if (sum_code == 256 * code) fail("F: the code did not dither");
        i0 = dut.integ;
        @(negedge clk); en = 1'b0; early = 1'b1;
        repeat (5) @(posedge clk);
        #1;
        if (dut.integ !== i0[23:0] || code !== m_code[7:0]) fail("F: en = 0 did not hold the filter");

        // G
        gains_all(80, 0);                                    // kp 8 codes, ki 0: the codes 136 and 120
        shift_win = 3'd2; shift_net = 4'd2; shift_chg = 4'd3;
        preset(128);
        step(1'b0); step(1'b1);                              // the up change that starts a period
        step(1'b1); step(1'b1); step(1'b0);                  // 1 1 1 0: codes 136 136 136 120
        step(1'b1);                                          // closes it: the mean, 132
        if (gear !== 2'd1 || dut.integ !== 24'(132 * 65536))
            fail($sformatf("G: gear %0d, integrator %0d after a period of 4, expected 1 and %0d", gear,
                           dut.integ, 132 * 65536));
        preset(128);
        step(1'b0); step(1'b1);
        for (k = 0; k < 4; k = k + 1) step(1'b1);
        step(1'b0);                                          // 1 1 1 1 1 0: five 136, one 120
        step(1'b1);                                          // 128 + 32 * 43 / 256 codes
        if (gear !== 2'd1 || dut.integ !== 24'd8740864)
            fail($sformatf("G: gear %0d, integrator %0d after a period of 6, expected 1 and 8740864", gear,
                           dut.integ));
        gains_all(64, 44);                                   // kp 32768, ki 1024 (units of 2^-16)
        for (k = 0; k < 14; k = k + 1) step(k[0]);           // 0 1 0 1 ... 1
        step(1'b0);
        i0 = dut.integ;
        step(1'b0);                                          // net -2 over 16: shift, its step alone
        if (gear !== 2'd2 || dut.integ !== i0 - 1024)
            fail($sformatf("G: gear %0d, integrator %0d after the second shift, expected 2 and %0d",
                           gear, dut.integ, i0 - 1024));
        for (k = 0; k < 20; k = k + 1) step(k[0]);           // 20 of gear 2's 32
        shift_win = 3'd0;                                    // gear 2's window becomes 8
        step(1'b0);                                          // 21st decision: the window ends
        if (gear !== 2'd3) fail($sformatf("G: gear %0d after the shortened window, expected 3", gear));

        // H: the largest gain fields, at both ends of the range and both signs
        shift_win = 3'd7; shift_net = 4'd0; shift_chg = 4'd15;
        for (i0 = 0; i0 < 2; i0 = i0 + 1) begin
            if (i0 == 0) gains_all(127, 127); else gains_all(97, 97);
            preset(250);
            step(1'b1);                                      // from near the top, up
            if (code !== 8'd255 || rail_hi !== 1'b1)
                fail($sformatf("H: code %0d after an early decision at 250, expected 255 at the rail", code));
            step(1'b1);                                      // from the top rail, up
            if (code !== 8'd255) fail($sformatf("H: code %0d at the top rail, expected 255", code));
            step(1'b0);                                      // from the top, down past 0
            if (code !== 8'd0) fail($sformatf("H: code %0d after a late decision at the top, expected 0", code));
            preset(5);
            step(1'b0);                                      // from near the bottom, down
            if (code !== 8'd0 || rail_lo !== 1'b1)
                fail($sformatf("H: code %0d after a late decision at 5, expected 0 at the rail", code));
            step(1'b0);                                      // from the bottom rail, down
            step(1'b1);                                      // from the bottom, up past the top
            if (code !== 8'd255) fail($sformatf("H: code %0d after an early decision at 0, expected 255", code));
            preset(250);
            step(1'b0);                                      // from near the top, down
            if (code !== 8'd0) fail($sformatf("H: code %0d after a late decision at 250, expected 0", code));
        end

        // I: gear 0's first sign change after a load keeps a quarter of the integrator's move
        gains_all(76, 68);                                   // kp 4, ki 1 codes
        shift_win = 3'd7; shift_net = 4'd0; shift_chg = 4'd15;
        preset(100);
        step(1'b1); step(1'b1); step(1'b1);                  // integ 103
        step(1'b0);                                          // 100 + 3 / 4 - 1 = 99.75, y 95.75
        if (code !== 8'd95 || dut.integ !== 24'd6537216)
            fail($sformatf("I: code %0d, integrator %0d at the first sign change, expected 95 and %0d", code,
                           dut.integ, 24'd6537216));
        step(1'b1);                                          // no unwind: 100.75, y 104.75 + 0.75
        if (code !== 8'd105 || dut.integ !== 24'd6602752)
            fail($sformatf("I: code %0d, integrator %0d at the second sign change, expected 105 and %0d", code,
                           dut.integ, 24'd6602752));
        shift_win = 3'd2; shift_net = 4'd2; shift_chg = 4'd3;
        preset(100);
        step(1'b0); step(1'b0); step(1'b0);                  // integ 97
        step(1'b1);                                          // an up change first: 99.25 + 1, y 104.25
        if (code !== 8'd104 || dut.integ !== 24'd6569984 || dut.pc0 !== 8'd100 || dut.pdev !== 13'sd4)
            fail($sformatf("I: code %0d, integrator %0d, pc0 %0d, pdev %0d at a first up change, expected 104, %0d, 100, 4",
                           code, dut.integ, dut.pc0, dut.pdev, 24'd6569984));
        step(1'b1); step(1'b0); step(1'b0);
        step(1'b1);                                          // closes the period 1 1 0 0 started above
        if (gear !== 2'd1) fail("I: the period started at the first up change did not shift");
        shift_win = 3'd7; shift_net = 4'd0; shift_chg = 4'd15;
        gains_all(0, 5);                                     // ki one unit of 2^-16, kp 0
        preset(100);
        step(1'b0); step(1'b0); step(1'b0);                  // integ 100 << 16 - 3
        step(1'b1);                                          // floor(-3 / 4) = -1: base - 1, then + 1
        if (dut.integ !== 24'(100 * 65536))
            fail($sformatf("I: integrator %0d after a negative quarter, expected %0d", dut.integ, 100 * 65536));
        gains_all(76, 68);
        preset(100);
        step(1'b1); step(1'b1);                              // integ 102
        @(negedge clk); gear_rst = 1'b1; en = 1'b1;
        @(posedge clk); #1;
        n_edges = n_edges + 1;
        m_gear = 0; m_have = 0; m_w = 0; m_net = 0; m_chg = 0; m_pstart = 0; m_unw = 0;
        compare_model();
        step(1'b1); step(1'b0);                              // integ 103, then 102, y 98: no unwind
        if (code !== 8'd98 || dut.integ !== 24'(102 * 65536))
            fail($sformatf("I: code %0d after a gear reset, expected 98 (no unwind)", code));
        gear_force_en = 1'b1; gear_force = 2'd1;
        preset(100);
        step(1'b1); step(1'b1); step(1'b1); step(1'b0);      // gear 1 forced: integ 102, no unwind
        if (gear !== 2'd1 || dut.integ !== 24'(102 * 65536))
            fail($sformatf("I: integrator %0d with the gear forced, expected %0d (no unwind)", dut.integ,
                           102 * 65536));
        gear_force_en = 1'b0;

        if (errors == 0) $display("PASS (%0d edges checked)", n_edges);
        else             $display("FAIL: %0d failures", errors);
        $finish;
    end

    initial begin
        #(3200 * 3000);
        $display("FAIL: watchdog");
        $finish;
    end
endmodule
