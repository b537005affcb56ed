`timescale 1ns/1ps
// ludra_judge for ngspice's d_cosim, with one input and one output vector

module ludra_judge_cosim (
    // clk, rst_n, test, cmp, lim_lo[10:0], lim_hi[10:0]
    input  logic [25:0] in,
    // done, pass, count[10:0] (its four low bits zero until done)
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

    // The count is no port of the judge, so it is read from inside for the benches: in steps of
    // 16 until done, then whole (the reason is in benches/judge_cosim.spice).
    assign out[10:0] = out[12] ? judge.count : {judge.count[10:4], 4'b0000};

endmodule
