// Controller wrapper for ngspice's d_cosim: one input and one output vector.
`timescale 1ns / 1ps

module sar_cosim (
    input  logic [0:3]  in,   // clk rst_n start cmp
    output logic [0:23] out   // sample cmp_clk cmp_en dacp[0:9] dout[0:9] valid
);

    logic       sample, cmp_clk, cmp_en, valid;
    logic [9:0] dacp, dacn, dout;

    sar_ctrl u_ctrl (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .start   (in[2]),
        .cmp     (in[3]),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .cmp_en  (cmp_en),
        .dacp    (dacp),
        .dacn    (dacn),
        .dout    (dout),
        .valid   (valid)
    );

    // Ranges ascend because d_cosim ties its first node to the leftmost bit.
    // DACN stays out of the vector, since the Icarus bridge stalled here with
    // a 34-bit output. The N side takes DACP through non-inverting kit buffers,
    // which gives the same complement at its drivers.
    assign out = {sample, cmp_clk, cmp_en,
                  dacp[0], dacp[1], dacp[2], dacp[3], dacp[4],
                  dacp[5], dacp[6], dacp[7], dacp[8], dacp[9],
                  dout[0], dout[1], dout[2], dout[3], dout[4],
                  dout[5], dout[6], dout[7], dout[8], dout[9], valid};

endmodule
