// Behavioural model of the kit's clock-gate cell, for Icarus and d_cosim only.
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic enable;

    // Transparent while CLK is low, so GATE is taken at the rising edge
    always_latch begin
        if (!CLK)
            enable = GATE;
    end

    assign GCLK = CLK && enable;

endmodule
