`timescale 1ns/1ps
// Reference model of ludra_judge from the judge description: the clocks at which cmp is seen
// rising give the verdict and the clock of done directly, with no state machine.

module judge_model (
    input logic        clk,
    input logic        rst_n,
    input logic        test,
    input logic        cmp,
    input logic [10:0] lim_lo,
    input logic [10:0] lim_hi,
    output logic       done,
    output logic       pass,
    output int         count,
    output int         clocks
);

    // Clock k after the start is the k-th rising edge of clk once test and rst_n are both high.
    // The clear is released by clocks 1 and 2, cmp is sampled from clock 3 on, and a rise seen in
    // the sample of clock k acts two clocks later, after the second synchroniser stage and the
    // edge detector.
    localparam int FIRST_SAMPLE = 3;
    localparam int LATENCY = 2;
    localparam int RISES = 18;
    localparam int TIMEOUT_CLOCK = 2 + 2048;
    localparam int FULL = 2047;

    int rises[$];
    int done_clock;
    bit verdict;
    bit last_sample;

    function automatic void clear();
        rises.delete();
        done_clock = TIMEOUT_CLOCK;
        verdict = 0;
        last_sample = 0;
        clocks = 0;
        count = -1;
        done = 0;
        pass = 0;
    endfunction

    initial clear();

    always @(negedge test or negedge rst_n) clear();

    always @(posedge clk) begin
        if (test === 1'b1 && rst_n === 1'b1) begin
            clocks++;

            if (clocks >= FIRST_SAMPLE && rises.size() < RISES) begin
                if (cmp && !last_sample) begin
                    rises.push_back(clocks);
                    if (rises.size() == RISES && rises[RISES-1] + LATENCY < TIMEOUT_CLOCK) begin
                        done_clock = rises[RISES-1] + LATENCY;
                        count = rises[RISES-1] - rises[1];
                        if (count > FULL) count = FULL;
                        verdict = (count >= lim_lo) && (count <= lim_hi);
                    end
                end
                last_sample = cmp;
            end

            if (clocks == done_clock) begin
                done = 1;
                pass = verdict;
            end
        end
    end

endmodule
