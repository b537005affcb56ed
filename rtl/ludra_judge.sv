`timescale 1ns/1ps
// Judges the test-mode oscillation of the filter from the comparator's decision cmp.
// cmp is synchronised to clk by two flip-flops; one oscillation period after its first rising
// edge we count clocks over the next 16 periods and pass the test if lim_lo <= count <= lim_hi.
// A test that has not ended 2,048 clocks after its start ends with pass low, and while test or
// rst_n is low the judge is cleared and its clock is gated off.

module ludra_judge (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic        cmp,
    input  logic [10:0] lim_lo,
    input  logic [10:0] lim_hi,
    output logic        done,
    output logic        pass
);

    localparam int unsigned PERIODS = 16;
    localparam logic [10:0] TIMEOUT = 11'd2047;
    localparam logic [10:0] FULL = 11'd2047;

    typedef enum logic [1:0] {
        FIRST_EDGE,
        SKIP,
        COUNT,
        FINISHED
    } state_t;

    // clock gate
    // Synthesis takes the kit's integrated clock gate, so the stock flow's clock tree starts
    // behind the gate and no buffer on clk toggles while test is low. Simulation uses the same
    // gate in RTL: a latch open while clk is low, so gated_clk never carries a cut pulse.
    logic gated_clk;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(test), .GCLK(gated_clk));
`else
    logic clock_enable;

    always_latch begin
        if (!clk) clock_enable = test;
    end

    assign gated_clk = clk & clock_enable;
`endif

    // clear, released through two flip-flops
    logic armed_n;
    logic [1:0] release_sync;
    logic clear_n;

    assign armed_n = test & rst_n;

    always_ff @(posedge gated_clk or negedge armed_n) begin
        if (!armed_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign clear_n = release_sync[1];

    // cmp synchroniser and edge detector
    logic [2:0] cmp_sync;
    logic cmp_rise;

    assign cmp_rise = cmp_sync[1] & ~cmp_sync[2];

    // period counter, clock counter, time-out
    state_t state;
    logic [3:0] periods;
    logic [10:0] count;
    logic [10:0] count_next;
    logic [10:0] timer;

    assign count_next = (count == FULL) ? FULL : count + 11'd1;

    always_ff @(posedge gated_clk or negedge clear_n) begin
        if (!clear_n) begin
            cmp_sync <= 3'b000;
            state <= FIRST_EDGE;
            periods <= 4'd0;
            count <= 11'd0;
            timer <= 11'd0;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            cmp_sync <= {cmp_sync[1:0], cmp};

            if (state != FINISHED) timer <= timer + 11'd1;

            if (state != FINISHED && timer == TIMEOUT) begin
                state <= FINISHED;
                done <= 1'b1;
                pass <= 1'b0;
            end else begin
                case (state)
                    FIRST_EDGE: if (cmp_rise) state <= SKIP;

                    SKIP: begin
                        if (cmp_rise) begin
                            state <= COUNT;
                            count <= 11'd0;
                            periods <= 4'd0;
                        end
                    end

                    COUNT: begin
                        count <= count_next;
                        if (cmp_rise) begin
                            periods <= periods + 4'd1;
                            if (periods == 4'(PERIODS - 1)) begin
                                state <= FINISHED;
                                done <= 1'b1;
                                pass <= (count_next >= lim_lo) && (count_next <= lim_hi);
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
