// Successive-approximation controller of the PITSA converter, twelve clocks a conversion.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,      // 1 when TOP_P is above TOP_N
    output logic       sample,
    output logic       cmp_clk,
    output logic       cmp_en,
    output logic [9:0] dacp,     // 1 puts the bottom plate at VREF
    output logic [9:0] dacn,
    output logic [9:0] dout,
    output logic       valid
);

    localparam logic [9:0] SAMPLE_CODE = 10'b10_0000_0000;
    localparam logic [3:0] LAST_CYCLE = 4'd11;

    logic [3:0] cycle;
    logic [1:0] arm_count;
    logic       armed;
    logic       running;
    logic [9:0] result;
    logic       gate_enable;

    // CYCLE COUNTER
    // Two clocks after reset only arm the controller, so the boost capacitor
    // charges with SAMPLE low for at least a full clock before the first sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_count <= 2'd0;
            running   <= 1'b0;
            cycle     <= LAST_CYCLE;
        end else if (!armed) begin
            arm_count <= arm_count + 2'd1;
        end else if (cycle != LAST_CYCLE) begin
            cycle <= cycle + 4'd1;
        end else begin
            running <= start;
            if (start)
                cycle <= 4'd0;
        end
    end

    assign armed = (arm_count == 2'd2);

    // SAMPLING WINDOW
    // SAMPLE rises on the falling edge in cycle 11 and falls on the falling
    // edge inside cycle 1, half a clock before the first comparison, so the
    // MSB decision never shares an edge with the switch opening.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= armed && ((cycle == LAST_CYCLE && start) || (cycle == 4'd0 && running));
    end

    // DECISIONS
    // Bit 11-cycle is decided on the falling edge of cycles 2 to 11. A 1
    // lowers TOP_P, so the P plate of a kept bit goes to ground.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dacp   <= SAMPLE_CODE;
            result <= '0;
            dout   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (running && cycle >= 4'd2) begin
                result[LAST_CYCLE - cycle] <= cmp;
                dacp[LAST_CYCLE - cycle]   <= !cmp;
                if (cycle != LAST_CYCLE)
                    dacp[LAST_CYCLE - cycle - 4'd1] <= 1'b1;
                if (cycle == LAST_CYCLE) begin
                    dout  <= {result[9:1], cmp};
                    valid <= 1'b1;
                    dacp  <= SAMPLE_CODE;
                end
            end
        end
    end

    assign dacn = ~dacp;

    // LATCH CLOCK GATE
    // Enabled in the low phase of cycles 1 to 10, so CMP_CLK pulses in cycles 2 to 11.
    // The kit's clock-gate cell is instantiated by name, so that its Liberty setup and
    // hold checks time the enable against CLK in the flow.
    assign gate_enable = running && cycle >= 4'd1 && cycle <= 4'd10;

    sg13g2_lgcp_1 u_cmp_clk_gate (
        .CLK  (clk),
        .GATE (gate_enable),
        .GCLK (cmp_clk)
    );

    // PREAMP ENABLE
    // Low in reset, high from the third rising edge after reset is released (the edge
    // that starts the first cycle 0), two clocks before the first comparison.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_en <= 1'b0;
        else
            cmp_en <= armed;
    end

endmodule
