module sar_reset;
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'b0;
    logic       reply = 1'b0;
    logic       fast = 1'b0;
    logic [6:0] code;
    logic       ask;
    logic       done;

    int unknown = 0;
    int wrong = 0;
    int checks = 0;

    trim_sar dut (.*);

    // count unknown bits, and known bits away from the expected value
    task automatic check(input string where, input logic [8:0] expected, input logic [8:0] mask);
        logic [8:0] outputs;
        int         bad;
        outputs = {code, ask, done};
        bad = 0;
        checks++;
        for (int i = 0; i < 9; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown++;
                bad++;
            end else if (mask[i] && outputs[i] !== expected[i]) begin
                wrong++;
                bad++;
            end
        if (bad != 0)
            $display("%0t ns %s: code %b ask %b done %b", $realtime, where, code, ask, done);
    endtask

    task automatic check_reset(input string where);
        check(where, 9'b0, 9'h1ff);
    endtask

    task automatic check_known(input string where);
        check(where, 9'b0, 9'b0);
    endtask

    task automatic clocks(input int count, input bit idle);
        repeat (count) begin
            @(negedge clk);
            if (idle)
                check_reset("idle");
            else
                check_known("running");
        end
    endtask

    // reset asserted between clock edges
    task automatic reset_between_edges(input string where);
        @(posedge clk);
        #(PERIOD * 0.35);
        rst_n = 1'b0;
        #0.5;
        check_reset(where);
        clocks(4, 1);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        clocks(6, 1);
    endtask

    task automatic answer(input logic verdict);
        while (ask !== 1'b1)
            clocks(1, 0);
        reply = 1'b1;
        fast = verdict;
        clocks(1, 0);
        reply = 1'b0;
        fast = 1'b0;
    endtask

    task automatic begin_trim;
        start = 1'b1;
        clocks(4, 0);
        start = 1'b0;
    endtask

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        // reset from power-up, before the first clock edge
        #2 rst_n = 1'b0;
        #1 check_reset("reset before the first clock edge");
        clocks(8, 1);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        clocks(20, 1);

        // reset in the settling wait
        begin_trim();
        clocks(50, 0);
        reset_between_edges("reset while settling");

        // reset while a verdict is asked for
        begin_trim();
        answer(1'b1);
        answer(1'b0);
        while (ask !== 1'b1)
            clocks(1, 0);
        reset_between_edges("reset while asking");

        // reset after the whole trim
        begin_trim();
        for (int k = 6; k >= 0; k--)
            answer(k[0]);
        clocks(10, 0);
        if (done !== 1'b1 || code !== 7'b0101010)
            $fatal(1, "trim ended with code %b done %b, not at code 0101010 and done", code, done);
        reset_between_edges("reset when done");

        $display("sar_reset: %0d checks, %0d wrong reset values", checks, wrong);
        $display("unknown_outputs = %0d", unknown);
        if (wrong != 0)
            $fatal(1, "outputs away from their reset values");
        $finish;
    end

    // runaway guard
    initial begin
        #1ms;
        $fatal(1, "sar_reset did not finish");
    end
endmodule
