// Reset test of the SAR controller: no output bit may stay unknown after reset.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

    localparam real HALF_PERIOD  = 20.833;   // ns, 24 MHz to the picosecond
    localparam real VREF         = 1.0;
    localparam real VCM          = 0.5;
    localparam int  MAX_CLOCKS   = 4000;
    localparam int  CHECK_EDGES  = 2 * (3 + 4 * 12);   // arming and four conversions
    localparam int  MAX_REPORTS  = 20;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp;
    logic       model_cmp;
    logic       cmp_unknown = 1'b1;
    logic       sample, cmp_clk, cmp_en, valid;
    logic [9:0] dacp, dacn, dout;
    real        vinp = VCM + 0.1;
    real        vinn = VCM - 0.1;

    assign cmp = cmp_unknown ? 1'bx : model_cmp;

    sar_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .cmp_en  (cmp_en),
        .dacp    (dacp),
        .dacn    (dacn),
        .dout    (dout),
        .valid   (valid)
    );

    sar_adc_model #(.VREF(VREF)) converter (
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .dacp    (dacp),
        .dacn    (dacn),
        .vinp    (vinp),
        .vinn    (vinn),
        .cmp     (model_cmp)
    );

    // UNKNOWN COUNT
    // The outputs are read just before every clock edge, as a register on
    // either edge would see them. $countbits is used because $isunknown in
    // Icarus 13 can report known concatenations as unknown.
    int  unknown_bits = 0;
    int  checks = 0;
    int  reports = 0;
    int  edges_to_check = 0;
    int  clocks = 0;
    bit  incomplete = 1'b0;
    string case_name = "power-up";

    task automatic check_outputs;
        int count;
        if (edges_to_check == 0)
            return;
        edges_to_check--;
        checks++;
        count = $countbits({sample, cmp_clk, cmp_en, dacp, dacn, dout, valid}, 1'bx, 1'bz);
        unknown_bits += count;
        if (count != 0 && reports < MAX_REPORTS) begin
            reports++;
            $display("FAIL at %0.3f ns after reset at %s: %0d unknown bits (%b %b %b %b %b %b %b)",
                     $realtime, case_name, count, sample, cmp_clk, cmp_en, dacp, dacn, dout, valid);
        end
    endtask

    // CLOCK
    // The clock stays unknown until power-up reset has been asserted.
    bit clock_running = 1'b0;

    initial begin
        wait (clock_running);
        clk = 1'b0;
        forever begin
            #(HALF_PERIOD);
            check_outputs();
            clocks++;
            clk = 1'b1;
            #(HALF_PERIOD);
            check_outputs();
            clk = 1'b0;
            if (clocks >= MAX_CLOCKS) begin
                $display("FAIL: clock limit reached during %s", case_name);
                incomplete = 1'b1;
                finish_test();
            end
        end
    end

    // RESET CASES
    // A case asserts reset a number of half clocks after the SAMPLE rise, 5 ns
    // into that phase, with CMP unknown since the rise. Delay 2k+1 lands in the
    // high phase of cycle k and 2k+2 in its low phase, and delay 0 lands in the
    // low phase of cycle 11. Release is 1 ns after a rising edge, which is how a
    // reset synchronizer clocked by CLK lets go.
    task automatic release_reset;
        @(posedge clk);
        #1 rst_n = 1'b1;
        cmp_unknown = 1'b0;
        edges_to_check = CHECK_EDGES;
    endtask

    int cases = 0;
    int unknown_before_reset = 0;

    always @(negedge rst_n) begin
        cases++;
        unknown_before_reset += $countbits({sample, cmp_clk, cmp_en, dacp, dacn, dout, valid}, 1'bx, 1'bz);
    end

    task automatic finish_test;
        $display("%0d resets, %0d checks in %0d clocks, %0d unknown output bits just before reset",
                 cases, checks, clocks, unknown_before_reset);
        if (!incomplete)
            $display("unknown_after_reset = %0d", unknown_bits);
        else
            $display("reset test incomplete after %0d checks", checks);
        $finish(0);
    endtask

    initial begin
        #2 rst_n = 1'b0;
        #8 clock_running = 1'b1;
        repeat (3) @(posedge clk);
        start = 1'b1;
        release_reset();
        wait (edges_to_check == 0);

        for (int delay = 0; delay < 24; delay++) begin
            if (delay == 0)
                case_name = "cycle 11, low phase";
            else
                case_name = $sformatf("cycle %0d, %0s phase", (delay - 1) / 2, (delay % 2) ? "high" : "low");

            @(posedge sample);
            cmp_unknown = 1'b1;
            #(delay * HALF_PERIOD + 5.0);
            rst_n = 1'b0;
            release_reset();
            wait (edges_to_check == 0);
        end

        finish_test();
    end

endmodule
