// Behavioural split-capacitor DAC, sampling switches and latched comparator of one converter.
`timescale 1ns / 1ps

module sar_adc_model #(
    parameter real VREF      = 1.0,
    parameter real CMP_DELAY = 2.0   // ns, latch decision after the CMP_CLK rise
) (
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [9:0] dacp,
    input  logic [9:0] dacn,
    input  real        vinp,
    input  real        vinn,
    output logic       cmp
);

    // BIT WEIGHTS
    // Unit counts of one side: MSB half 16 8 4 2 1 on TOP, LSB half 16 8 4 2 1
    // and a dummy on XL, joined by Ca = C_L/31.
    localparam real C_M = 31.0;
    localparam real C_L = 32.0;
    localparam real C_A = C_L / 31.0;
    localparam real DET = (C_L + C_A) * (C_M + C_A) - C_A * C_A;

    real weight [10];

    initial begin
        for (int i = 0; i < 5; i++) begin
            weight[i + 5] = (2.0 ** i) * (C_L + C_A) / DET;
            weight[i]     = (2.0 ** i) * C_A / DET;
        end
    end

    // TOP PLATES
    // A plate tracks its input while SAMPLE is high. After the fall its charge is
    // held, so it moves only with the bottom plates relative to the hold code.
    real        held_p, held_n;
    logic [9:0] hold_code_p, hold_code_n;
    real        top_p, top_n;

    initial begin
        held_p      = 0.0;
        held_n      = 0.0;
        hold_code_p = '0;
        hold_code_n = '0;
    end

    always @(negedge sample) begin
        held_p      = vinp;
        held_n      = vinn;
        hold_code_p = dacp;
        hold_code_n = dacn;
    end

    function automatic real plate_shift(input logic [9:0] code, input logic [9:0] hold);
        real shift;
        shift = 0.0;
        for (int i = 0; i < 10; i++)
            shift += weight[i] * VREF * ((code[i] ? 1.0 : 0.0) - (hold[i] ? 1.0 : 0.0));
        return shift;
    endfunction

    always @* begin
        if (sample) begin
            top_p = vinp;
            top_n = vinn;
        end else begin
            top_p = held_p + plate_shift(dacp, hold_code_p);
            top_n = held_n + plate_shift(dacn, hold_code_n);
        end
    end

    // COMPARATOR
    // The NAND latch keeps the decision until the next evaluation. An unknown
    // bottom plate gives an unknown decision rather than a guessed one. Unknown
    // bits are counted with $countbits because $isunknown in Icarus 13 can
    // report known concatenations as unknown.
    initial cmp = 1'bx;

    always @(posedge cmp_clk) begin
        if ($countbits({sample, dacp, dacn, hold_code_p, hold_code_n}, 1'bx, 1'bz) != 0)
            cmp <= #(CMP_DELAY) 1'bx;
        else
            cmp <= #(CMP_DELAY) (top_p > top_n);
    end

endmodule
