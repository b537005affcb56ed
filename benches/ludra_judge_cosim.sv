`timescale 1ns/1ps
// ludra_judge for ngspice's d_cosim, with one input and one output vector

module ludra_judge_cosim (
    // clk, rst_n, test, cmp, lim_lo[10:0], lim_hi[10:0]
    input  logic [25:0] in,
    // done, pass, count[10:0]
    output logic [12:0] out
);

    ludra_judge judge (
        .clk(in[25]),
        .rst_n(in[24]),
        .test(in[23]),
        .cmp(in[22]),
        .lim_lo(in[21:11]),
        .lim_hi(in[10:0]),
        .done(out[12]),
        .pass(out[11])
    );

    // the count is no port of the judge, so it is read from inside for the benches
    assign out[10:0] = judge.count;

endmodule
