// Behavioural model of the kit's inverter, for Icarus and d_cosim only.
`timescale 1ns / 1ps

module sg13g2_inv_1 (
    input  logic A,
    output logic Y
);

    assign Y = !A;

endmodule
