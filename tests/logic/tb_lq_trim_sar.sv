// tb_lq_trim_sar: logic test of lq_trim_sar against the behavioural oscillator
// lq_osc_model (trim law f = F_CAL * sqrt((10 + code + 0.5 - srch/2) / (10 + c_star + 0.5))).
//
// Cases:
//   * c_star = x.2 and x.8 for x = 0, 5, 20, 38, 64, 90, 110, 120, 126; the search
//     must return round(c_star) (x for x.2, x + 1 for x.8) with FAIL low;
//   * c_star = -3.0 and 135.0 (1 MHz outside the trim range): 0 and 127;
//   * each of these at 4 start offsets of the oscillator against CLK (3.1, 15.6,
//     28.1, 40.6 ns after a rising CLK edge), since the count is quantised by CLK;
//     START is a one-cycle pulse at offsets 0 and 2 and a level held high at 1 and 3;
//   * SQ stuck low and SQ stuck high: the documented behaviour is CODE = 127 with
//     DONE = 1 and FAIL = 1;
//   * a second search started from DONE without a reset.
// One line a case; at the end 'failures = N' and 'cases = M'. A case that returns
// another code is a MISS and is counted, not hidden. The bench exits 0 when every
// case ran to completion, and through $fatal (exit code 1) if DONE never rises
// within 2 ms of a start or CODE holds X or Z at DONE.

`timescale 1ns / 1fs

module tb_lq_trim_sar;

    localparam real T_CLK = 50.0;  // ns, 20 MHz
    localparam real K0    = 10.0;
    localparam real F_CAL = 1.0e6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       run = 1'b0;
    logic       stuck = 1'b0;
    logic       stuck_level = 1'b0;
    logic       sq_osc;
    wire        sq = stuck ? stuck_level : sq_osc;
    logic [6:0] code;
    logic       srch, done, fail;

    int  failures = 0;
    int  cases    = 0;
    bit  srch_seen;
    real t_us;      // from START to DONE, for the case line

    always #(T_CLK / 2.0) clk = ~clk;
    always @(posedge srch) srch_seen = 1'b1;

    lq_trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .sq(sq),
        .code(code), .srch(srch), .done(done), .fail(fail)
    );

    lq_osc_model #(.F_CAL(F_CAL), .K0(K0)) osc (
        .run(run), .code(code), .srch(srch), .sq(sq_osc)
    );

    function automatic real f_use(input int c, input real cs);
        f_use = F_CAL * $sqrt((K0 + c + 0.5) / (K0 + cs + 0.5));
    endfunction

    // Start a search and wait for DONE; $fatal if it never comes or CODE is not 0/1.
    task automatic search(input bit level);
        real t_start;
        srch_seen = 1'b0;
        @(posedge clk) #1 start = 1'b1;
        t_start = $realtime;
        if (!level) begin
            @(posedge clk) #1 start = 1'b0;
        end
        fork : wait_done
            begin
                @(posedge done);
            end
            begin
                #2_000_000;
                $display("ERROR: DONE did not rise within 2 ms of START (t = %0t)", $time);
                $display("failures = %0d", failures);
                $display("cases = %0d", cases);
                $fatal(1, "incomplete: time-out");
            end
        join_any
        disable wait_done;
        t_us = ($realtime - t_start) * 1.0e-3;
        @(posedge clk) #1 start = 1'b0;
        if ($isunknown(code) || $isunknown(fail)) begin
            $display("ERROR: code = %b fail = %b at DONE", code, fail);
            $display("failures = %0d", failures);
            $display("cases = %0d", cases);
            $fatal(1, "incomplete: X on code");
        end
    endtask

    // Fresh reset, oscillator started 'offset' ns after a rising CLK edge, one search.
    task automatic run_case(input real cs, input int k);
        real offset;
        int  expected;
        bit  ok;
        offset   = 3.1 + 12.5 * k;
        expected = $rtoi($floor(cs + 0.5));
        if (expected < 0)   expected = 0;
        if (expected > 127) expected = 127;
        rst_n = 1'b0;
        run   = 1'b0;
        stuck = 1'b0;
        osc.c_star = cs;
        repeat (4) @(posedge clk);
        #(offset) run = 1'b1;
        @(posedge clk) #1 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        search(k % 2 == 1);
        ok = (code == expected) && !fail && !srch && srch_seen;
        cases += 1;
        if (!ok) failures += 1;
        $display("case c_star = %7.2f  offset_ns = %4.1f  start = %-5s  code = %3d  expected = %3d  fail = %0d  f_mhz = %8.5f  t_us = %5.1f  %s",
                 cs, offset, (k % 2 == 1) ? "level" : "pulse", code, expected, fail,
                 f_use(code, cs) * 1.0e-6, t_us, ok ? "ok" : "MISS");
    endtask

    task automatic stuck_case(input bit level);
        bit ok;
        rst_n = 1'b0;
        run   = 1'b0;
        stuck = 1'b1;
        stuck_level = level;
        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        search(1'b0);
        ok = (code == 7'd127) && fail && !srch && srch_seen;
        cases += 1;
        if (!ok) failures += 1;
        $display("case sq stuck %s  code = %3d  expected = 127  fail = %0d  expected_fail = 1  t_us = %5.1f  %s",
                 level ? "high" : "low ", code, fail, t_us, ok ? "ok" : "MISS");
    endtask

    real xs[9] = '{0.0, 5.0, 20.0, 38.0, 64.0, 90.0, 110.0, 120.0, 126.0};

    initial begin
        $display("tb_lq_trim_sar: 16 periods of SQ against 320 counts of a 20 MHz clock, 7 bits");
        foreach (xs[i]) begin
            for (int k = 0; k < 4; k++) run_case(xs[i] + 0.2, k);
            for (int k = 0; k < 4; k++) run_case(xs[i] + 0.8, k);
        end
        for (int k = 0; k < 4; k++) run_case(-3.0, k);
        for (int k = 0; k < 4; k++) run_case(135.0, k);

        stuck_case(1'b0);
        stuck_case(1'b1);

        // Restart from DONE without a reset: the same oscillator, a second search.
        run_case(38.8, 0);
        begin
            bit ok;
            search(1'b0);
            ok = (code == 7'd39) && !fail && !srch && srch_seen;
            cases += 1;
            if (!ok) failures += 1;
            $display("case restart from DONE, c_star = 38.80  code = %3d  expected =  39  fail = %0d  t_us = %5.1f  %s",
                     code, fail, t_us, ok ? "ok" : "MISS");
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish(0);
    end

endmodule
