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
    localparam logic [3:0] IDLE = 4'd12;
    localparam logic [3:0] ARM_FIRST = 4'd13;
    localparam logic [3:0] ARM_SECOND = 4'd14;

    logic [3:0] cycle;            // conversion cycle, or one of the states above
    logic       wake;
    logic       comparing;
    logic       clk_n_high;
    logic       clk_n_low;
    logic [9:0] dacp_next;
    logic [9:5] dacp_high;
    logic [4:0] dacp_low;
    logic       dout_load;
    logic       dout_clk_high;
    logic       dout_clk_low;
    logic [9:5] dout_high;
    logic [4:0] dout_low;

    // CYCLE COUNTER
    // Two clocks after reset only arm the controller, so the boost capacitor
    // charges with SAMPLE low for at least a full clock before the first sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= ARM_FIRST;
        else if (cycle == ARM_FIRST)
            cycle <= ARM_SECOND;
        else if (cycle == ARM_SECOND)
            cycle <= IDLE;
        else if (cycle == LAST_CYCLE || cycle == IDLE)
            cycle <= start ? 4'd0 : IDLE;
        else
            cycle <= cycle + 4'd1;
    end

    // FALLING-EDGE CLOCKS
    // The falling-edge registers share two kit inverters of at most eight loads
    // each, instantiated by name so that synthesis does not merge them.
    sg13g2_inv_1 u_clk_inverter_high (
        .A (clk),
        .Y (clk_n_high)
    );

    sg13g2_inv_1 u_clk_inverter_low (
        .A (clk),
        .Y (clk_n_low)
    );

    // SAMPLING WINDOW
    // SAMPLE rises on the falling edge in cycle 11 and falls on the falling
    // edge inside cycle 1, half a clock before the first comparison, so the
    // MSB decision never shares an edge with the switch opening.
    always_ff @(posedge clk_n_high or negedge rst_n) begin
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= ((cycle == LAST_CYCLE || cycle == IDLE) && start) || cycle == 4'd0;
    end

    // PREAMP ENABLE
    // The preamp wakes on the rising edge that starts cycle 1, half a clock before
    // the SAMPLE fall, so the charge that its input pair draws as it turns on comes
    // from the input source and not from the held plates. It goes off on the falling
    // edge in cycle 11, with the last decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake <= 1'b0;
        else
            wake <= (cycle == 4'd0);
    end

    always_ff @(posedge clk_n_high or negedge rst_n) begin
        if (!rst_n)
            comparing <= 1'b0;
        else
            comparing <= cycle >= 4'd1 && cycle <= 4'd10;
    end

    assign cmp_en = wake || comparing;

    // DECISIONS
    // Bit 11-cycle is decided on the falling edge of cycles 2 to 11. A 1
    // lowers TOP_P, so the P plate of a kept bit goes to ground.
    always_comb begin
        dacp_next = dacp;
        if (cycle >= 4'd2 && cycle <= LAST_CYCLE) begin
            dacp_next[LAST_CYCLE - cycle] = !cmp;
            if (cycle != LAST_CYCLE)
                dacp_next[LAST_CYCLE - cycle - 4'd1] = 1'b1;
            else
                dacp_next = SAMPLE_CODE;
        end
    end

    always_ff @(posedge clk_n_high or negedge rst_n) begin
        if (!rst_n) begin
            dacp_high <= SAMPLE_CODE[9:5];
            valid     <= 1'b0;
        end else begin
            dacp_high <= dacp_next[9:5];
            valid     <= (cycle == LAST_CYCLE);
        end
    end

    always_ff @(posedge clk_n_low or negedge rst_n) begin
        if (!rst_n)
            dacp_low <= SAMPLE_CODE[4:0];
        else
            dacp_low <= dacp_next[4:0];
    end

    assign dacp = {dacp_high, dacp_low};
    assign dacn = ~dacp;

    // RESULT
    // The P plates hold the complement of bits 9 to 1 until the last decision, so
    // DOUT takes them from there and the LSB from CMP. Its clocks pulse only on the
    // falling edge in cycle 11, through two gates of five loads each.
    assign dout_load = (cycle == LAST_CYCLE);

    sg13g2_lgcp_1 u_dout_clk_gate_high (
        .CLK  (clk_n_low),
        .GATE (dout_load),
        .GCLK (dout_clk_high)
    );

    sg13g2_lgcp_1 u_dout_clk_gate_low (
        .CLK  (clk_n_low),
        .GATE (dout_load),
        .GCLK (dout_clk_low)
    );

    always_ff @(posedge dout_clk_high or negedge rst_n) begin
        if (!rst_n)
            dout_high <= '0;
        else
            dout_high <= ~dacp[9:5];
    end

    always_ff @(posedge dout_clk_low or negedge rst_n) begin
        if (!rst_n)
            dout_low <= '0;
        else
            dout_low <= {~dacp[4:1], cmp};
    end

    assign dout = {dout_high, dout_low};

    // LATCH CLOCK GATE
    // Opened from the falling edge in cycle 1 for the rising edges of cycles 2 to 11.
    // The kit's clock-gate cell is instantiated by name, so that its Liberty setup
    // and hold checks time the enable against CLK in the flow.
    sg13g2_lgcp_1 u_cmp_clk_gate (
        .CLK  (clk),
        .GATE (comparing),
        .GCLK (cmp_clk)
    );

endmodule
