`timescale 1ns/1ps
// Self-checking testbench of ludra_judge against judge_model.

module judge_tb;

    localparam real CLOCK_NS = 500.0;
    localparam int HEALTHY = 46;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b1;
    logic osc = 1'b0;
    logic glitch = 1'b0;
    logic [10:0] lim_lo = 11'bx;
    logic [10:0] lim_hi = 11'bx;
    wire cmp = osc ^ glitch;

    wire done;
    wire pass;
    wire model_done;
    wire model_pass;
    int model_count;
    int model_clocks;

    ludra_judge dut (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .lim_lo(lim_lo), .lim_hi(lim_hi), .done(done), .pass(pass)
    );

    judge_model model (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .lim_lo(lim_lo), .lim_hi(lim_hi), .done(model_done), .pass(model_pass),
        .count(model_count), .clocks(model_clocks)
    );

    // A second judge sees only test low from power-up, so its clear comes from test alone. Its
    // test is unknown for the first nanosecond, as before power-up, because the clear of an RTL
    // flip-flop acts on an edge and none comes at time 0.
    logic test_low = 1'bx;
    wire idle_done;
    wire idle_pass;

    ludra_judge idle (
        .clk(clk), .rst_n(1'b1), .test(test_low), .cmp(1'bx),
        .lim_lo(11'bx), .lim_hi(11'bx), .done(idle_done), .pass(idle_pass)
    );

    initial #1 test_low = 1'b0;

    // clk rises at 250 ns and every 500 ns after
    always #(CLOCK_NS / 2) clk = ~clk;

    // bookkeeping
    int failures = 0;
    int cases = 0;
    int reset_unknowns = 0;
    string case_name;
    int case_misses;
    bit watching = 0;
    int mismatches;
    int first_mismatch;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_misses++;
            $display("  miss: %s", what);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_misses = 0;
        mismatches = 0;
        lim_lo = 11'd704;
        lim_hi = 11'd768;
        watching = 1;
    endtask

    task automatic end_case();
        watching = 0;
        check(mismatches == 0,
              $sformatf("judge and model differ at %0d clocks, first at clock %0d", mismatches, first_mismatch));
        cases++;
        if (case_misses == 0) $display("case %s: ok", case_name);
        else $display("case %s: MISS (%0d)", case_name, case_misses);
        stop_osc();
        test = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    // judge and model in lockstep, read 1 ns after every clock
    always @(posedge clk) begin
        #1;
        if (watching && (done !== model_done || pass !== model_pass)) begin
            if (mismatches == 0) first_mismatch = model_clocks;
            mismatches++;
        end
    end

    // cmp: a square wave of its own period and phase, plus glitches
    int osc_run = 0;

    task automatic run_osc(input int run, input real period, input real delay);
        #(delay);
        while (osc_run == run) begin
            osc = 1'b1;
            #(period / 2);
            if (osc_run != run) break;
            osc = 1'b0;
            #(period / 2);
        end
    endtask

    task automatic start_osc(input real period, input real delay);
        int run;
        osc_run++;
        run = osc_run;
        fork
            run_osc(run, period, delay);
        join_none
    endtask

    task automatic stop_osc();
        osc_run++;
        osc = 1'b0;
    endtask

    task automatic pulse(input real width);
        glitch = 1'b1;
        #(width);
        glitch = 1'b0;
    endtask

    // test rises at an offset from a clock edge (under 250 ns: clk high)
    task automatic raise_test(input real offset);
        @(posedge clk);
        #(offset);
        test = 1'b1;
    endtask

    task automatic lower_test(input string when);
        test = 1'b0;
        #0.1;
        check(done === 1'b0 && pass === 1'b0, $sformatf("done or pass still high when test fell (%s)", when));
    endtask

    // done within a number of clocks; returns the clock of done after the start, or -1
    task automatic wait_done(input int limit, output int at);
        at = -1;
        for (int i = 0; i < limit && at < 0; i++) begin
            @(posedge clk);
            #2;
            if (done === 1'b1) at = model_clocks;
        end
    endtask

    // one test of a steady oscillation, judged against its stated verdict and count
    task automatic steady(input string name, input real period, input real test_offset,
                          input real first_rise, input bit verdict, input int expected_count);
        int at;
        begin_case(name);
        raise_test(test_offset);
        start_osc(period, first_rise);
        wait_done(2100, at);
        check(at > 0, "done never rose");
        check(pass === verdict, $sformatf("pass = %b, expected %b", pass, verdict));
        if (expected_count >= 0)
            check(dut.count == expected_count, $sformatf("count = %0d, expected %0d", dut.count, expected_count));
        $display("  %s: done at clock %0d, pass = %b, count = %0d (model %0d)", name, at, pass, dut.count, model_count);
        repeat (3) @(posedge clk);
        check(done === 1'b1 && pass === verdict, "verdict not held after done");
        end_case();
    endtask

    initial begin
        int at;
        logic outputs[4];

        // reset with unknown inputs: rst_n alone clears the first judge, test alone the second
        repeat (3) @(posedge clk);
        #1;
        outputs = '{done, pass, idle_done, idle_pass};
        foreach (outputs[i]) if ($isunknown(outputs[i])) reset_unknowns++;
        $display("after reset: done = %b, pass = %b; with test low from power-up: done = %b, pass = %b",
                 done, pass, idle_done, idle_pass);
        test = 1'b0;
        #100;
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // window and period cases (a 46-clock period counts 736)
        steady("healthy", HEALTHY * CLOCK_NS, 113.7, 14_037.3, 1, 736);
        steady("slow", 52 * CLOCK_NS, 313.9, 9_512.1, 0, 832);
        steady("fast", 40 * CLOCK_NS, 57.2, 21_111.4, 0, 640);
        steady("window_low_edge", 44 * CLOCK_NS, 201.5, 3_333.3, 1, 704);
        steady("window_high_edge", 48 * CLOCK_NS, 171.1, 17_890.6, 1, 768);
        steady("below_window", 703.0 * CLOCK_NS / 16, 88.8, 6_020.2, 0, 703);
        steady("above_window", 769.0 * CLOCK_NS / 16, 240.1, 12_345.6, 0, 769);
        steady("unrelated_period", HEALTHY * CLOCK_NS + 37.3, 150.0, 5_555.5, 1, -1);

        // no oscillation: cmp stays low, then stays high; done after 2 + 2,048 clocks
        for (int level = 0; level < 2; level++) begin
            begin_case(level == 0 ? "none_low" : "none_high");
            osc = level[0];
            raise_test(77.7);
            wait_done(2200, at);
            check(at == 2050, $sformatf("done at clock %0d, expected 2050", at));
            check(pass === 1'b0, "pass high without an oscillation");
            end_case();
        end

        // a glitch between two clock edges is never sampled
        begin_case("glitch_between_edges");
        raise_test(113.7);
        start_osc(HEALTHY * CLOCK_NS, 14_037.3);
        repeat (400) @(posedge clk);
        @(negedge osc);
        repeat (5) @(posedge clk);
        #100 pulse(100.0);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b1, "a glitch between clock edges changed the verdict");
        check(dut.count == 736, $sformatf("count = %0d, expected 736", dut.count));
        end_case();

        // a glitch across a clock edge is a rising edge of cmp, which ends the count one
        // period early
        begin_case("glitch_across_edge");
        raise_test(113.7);
        start_osc(HEALTHY * CLOCK_NS, 14_037.3);
        repeat (400) @(posedge clk);
        @(negedge osc);
        repeat (5) @(posedge clk);
        #400 pulse(200.0);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b0, "a glitch across a clock edge went unseen");
        check(dut.count == 690, $sformatf("count = %0d, expected 690", dut.count));
        end_case();

        // repeated test: pass, test lowered with the oscillation stopped, then a fresh test
        begin_case("repeated");
        raise_test(113.7);
        start_osc(HEALTHY * CLOCK_NS, 14_037.3);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b1, "first test did not pass");
        repeat (10) @(posedge clk);
        #33.3;
        stop_osc();
        lower_test("after a pass");
        for (int i = 0; i < 20; i++) begin
            @(posedge clk);
            #1;
            check(done === 1'b0 && pass === 1'b0, "done or pass high while test is low");
        end
        raise_test(201.1);
        wait_done(2200, at);
        check(at == 2050, $sformatf("second test ended at clock %0d, expected 2050", at));
        check(pass === 1'b0, "second test passed without an oscillation");
        end_case();

        // aborted test: test lowered after 400 clocks and raised again; the count starts over
        begin_case("aborted");
        raise_test(113.7);
        start_osc(HEALTHY * CLOCK_NS, 14_037.3);
        repeat (400) @(posedge clk);
        #57.5;
        lower_test("aborted");
        repeat (6) @(posedge clk);
        raise_test(180.2);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b1 && dut.count == 736,
              $sformatf("after the abort: pass = %b, count = %0d; alone: pass = 1, count = 736", pass, dut.count));
        end_case();

        // rst_n pulsed low in the middle of a test, test held high
        begin_case("reset_mid_test");
        raise_test(113.7);
        start_osc(HEALTHY * CLOCK_NS, 14_037.3);
        repeat (500) @(posedge clk);
        #21.9;
        rst_n = 1'b0;
        #0.1;
        check(done === 1'b0 && pass === 1'b0, "done or pass high during the reset");
        #3_000;
        rst_n = 1'b1;
        wait_done(2100, at);
        check(at > 0 && pass === 1'b1 && dut.count == 736,
              $sformatf("after the reset: pass = %b, count = %0d", pass, dut.count));
        end_case();

        // a window of one count, then one shut by lim_lo above lim_hi
        begin_case("window_of_one");
        lim_lo = 11'd736;
        lim_hi = 11'd736;
        raise_test(99.9);
        start_osc(HEALTHY * CLOCK_NS, 8_765.4);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b1, "736 did not pass a window of 736 to 736");
        end_case();

        begin_case("window_shut");
        lim_lo = 11'd768;
        lim_hi = 11'd704;
        raise_test(99.9);
        start_osc(HEALTHY * CLOCK_NS, 8_765.4);
        wait_done(2100, at);
        check(at > 0 && pass === 1'b0, "a test passed with lim_lo above lim_hi");
        end_case();

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
