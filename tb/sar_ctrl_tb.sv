// Self-checking testbench of the SAR controller around a behavioural converter.
`timescale 1ns / 1ps

module sar_ctrl_tb;

    localparam real        HALF_PERIOD = 20.833;   // ns, 24 MHz to the picosecond
    localparam real        PERIOD      = 2.0 * HALF_PERIOD;
    localparam real        VREF        = 1.0;
    localparam real        VCM         = 0.5;
    localparam real        LSB         = 2.0 * VREF / 1024.0;
    localparam logic [9:0] SAMPLE_CODE = 10'b10_0000_0000;
    localparam int         MAX_CLOCKS  = 9000;
    localparam int         MAX_REPORTS = 20;
    localparam int         RANDOM_INPUTS = 250;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       cmp;
    logic       sample, cmp_clk, cmp_en, valid;
    logic [9:0] dacp, dacn, dout;
    real        vinp = VCM;
    real        vinn = VCM;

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
        .cmp     (cmp)
    );

    // FAILURE COUNT
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic int expected_code(input real differential);
        real position;
        position = differential / LSB + 512.0;
        if (position < 0.0)
            return 0;
        if (position >= 1024.0)
            return 1023;
        return $rtoi(position);
    endfunction

    // BENCH STATE
    // The cycle number is counted here from the clock and SAMPLE alone: cycle 0
    // begins at the first rising edge after SAMPLE rises.
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;
    realtime sample_rise_time = 0.0;
    int      clocks = 0;
    int      cycle = -1;                 // -1 until the first SAMPLE after reset
    bit      sample_rose = 1'b0;
    bit      start_dropped = 1'b0;
    int      rises_since_release = 0;
    bit      converting = 1'b0;
    int      rises_since_hold = 0;
    int      pulses = 0;
    int      expected = 0;
    int      completed = 0;
    int      interrupted = 0;

    // Icarus 13 can return 1 from $isunknown on a concatenation of known bits,
    // so unknown bits are counted with $countbits instead.
    task automatic check_known;
        if ($countbits({sample, cmp_clk, cmp_en, dacp, dacn, dout, valid}, 1'bx, 1'bz) != 0)
            fail($sformatf("unknown output bits (%b %b %b %b %b %b %b)",
                           sample, cmp_clk, cmp_en, dacp, dacn, dout, valid));
    endtask

    task automatic check_reset_state(input string when);
        if (sample !== 1'b0)
            fail({"SAMPLE not low ", when});
        if (cmp_en !== 1'b0)
            fail({"CMP_EN not low ", when});
        if (valid !== 1'b0)
            fail({"VALID not low ", when});
        if (dacp !== SAMPLE_CODE || dacn !== ~SAMPLE_CODE)
            fail($sformatf("DAC at %b/%b, not the sampling code, %s", dacp, dacn, when));
    endtask

    // RISING EDGE CHECKS
    // These read the outputs as a register clocked by CLK would, just before the edge.
    task automatic check_before_rise;
        if (rst_n !== 1'b1) begin
            check_reset_state("during reset");
            return;
        end

        check_known();

        rises_since_release++;

        // The preamp enable is high from the rising edge that starts cycle 1 to the
        // falling edge in cycle 11, so it is seen high before the rising edges that end
        // cycles 1 to 10.
        if (cmp_en !== (converting && cycle >= 1 && cycle <= 10))
            fail($sformatf("CMP_EN %b before the rising edge that ends cycle %0d", cmp_en, cycle));

        if (start !== 1'b1)
            start_dropped = 1'b1;

        if (cycle == 11 && !sample_rose && !start_dropped)
            fail("no SAMPLE rise in cycle 11 with START held high");

        if (converting)
            rises_since_hold++;

        if (valid === 1'b1) begin
            if (!converting || rises_since_hold != 11) begin
                fail($sformatf("VALID high at a clock where no result is due (%0d clocks after the hold)",
                               rises_since_hold));
            end else begin
                if (dout !== expected[9:0])
                    fail($sformatf("DOUT %0d where %0d was expected", dout, expected));
                if (pulses != 10)
                    fail($sformatf("%0d CMP_CLK pulses in the conversion, not 10", pulses));
                converting = 1'b0;
                completed++;
            end
        end else if (converting && rises_since_hold == 11) begin
            fail("no VALID at the end of the conversion");
            converting = 1'b0;
        end
    endtask

    task automatic check_before_fall;
        if (rst_n !== 1'b1) begin
            check_reset_state("during reset");
        end else begin
            check_known();
            if (cmp_en !== ((converting && cycle >= 2 && cycle <= 11) || (sample === 1'b1 && cycle == 1)))
                fail($sformatf("CMP_EN %b before the falling edge in cycle %0d", cmp_en, cycle));
        end
        if (sample === 1'b1 && dacp !== SAMPLE_CODE)
            fail("DAC left the sampling code while SAMPLE is high");
    endtask

    // CLOCK
    always begin
        #(HALF_PERIOD);
        check_before_rise();
        if (sample_rose) begin
            cycle = 0;
            sample_rose = 1'b0;
        end else if (cycle >= 0) begin
            cycle++;
        end
        last_rise = $realtime;
        clocks++;
        clk = 1'b1;

        #(HALF_PERIOD);
        check_before_fall();
        last_fall = $realtime;
        clk = 1'b0;

        if (clocks >= MAX_CLOCKS) begin
            fail("clock limit reached before the last conversion");
            finish_bench();
        end
    end

    // RESET
    always @(negedge rst_n) begin
        cycle = -1;
        sample_rose = 1'b0;
        converting = 1'b0;
        rises_since_release = 0;
        #0.1;
        check_reset_state("after reset is asserted");
    end

    // SAMPLE
    always @(sample) begin
        if (rst_n === 1'b1) begin
            if ($realtime != last_fall)
                fail("SAMPLE moved away from a falling clock edge");

            if (sample === 1'b1) begin
                if (cycle < 0 && rises_since_release < 2)
                    fail("SAMPLE rose less than one full clock after reset");
                if (cycle >= 0 && (cycle < 11 || (!start_dropped && cycle != 11)))
                    fail($sformatf("SAMPLE rose in cycle %0d", cycle));
                if (start !== 1'b1)
                    fail("SAMPLE rose with START low");
                sample_rose = 1'b1;
                start_dropped = 1'b0;
                sample_rise_time = $realtime;
                #0;
                if (dacp !== SAMPLE_CODE)
                    fail("DAC not at the sampling code as SAMPLE rises");

            end else if (sample === 1'b0) begin
                if (cycle != 1)
                    fail($sformatf("SAMPLE fell in cycle %0d", cycle));
                if ($realtime - sample_rise_time < 2.0 * PERIOD - 0.002
                        || $realtime - sample_rise_time > 2.0 * PERIOD + 0.002)
                    fail($sformatf("SAMPLE high for %0.3f ns", $realtime - sample_rise_time));
                if (converting)
                    fail("SAMPLE fell before the last result came out");
                expected = expected_code(vinp - vinn);
                converting = 1'b1;
                rises_since_hold = 0;
                pulses = 0;

            end else begin
                fail("SAMPLE unknown");
            end
        end
    end

    // PREAMP ENABLE
    always @(cmp_en) begin
        if (rst_n === 1'b1 && cmp_en === 1'b1 && $realtime != last_rise)
            fail("CMP_EN rose away from a rising clock edge");
        if (rst_n === 1'b1 && cmp_en === 1'b0 && $realtime != last_fall)
            fail("CMP_EN fell away from a falling clock edge");
    end

    // LATCH CLOCK
    always @(posedge cmp_clk) begin
        if ($realtime != last_rise)
            fail("CMP_CLK rose away from a rising clock edge");
        if (rst_n !== 1'b1)
            fail("CMP_CLK pulse during reset");
        else if (cycle < 2 || cycle > 11)
            fail($sformatf("CMP_CLK pulse in cycle %0d", cycle));
        if (sample !== 1'b0)
            fail("CMP_CLK pulse while SAMPLE is high");
        if (cmp_en !== 1'b1)
            fail("CMP_CLK pulse with CMP_EN low");
        pulses++;
    end

    always @(negedge cmp_clk) begin
        if ($realtime != last_fall)
            fail("CMP_CLK fell away from a falling clock edge");
    end

    // DAC
    // Checked at the end of every time step in which either code moves, so a
    // complement that lags by a whole step is caught as well.
    always @(dacp, dacn) begin
        #0;
        if (dacn !== ~dacp)
            fail($sformatf("DACN %b is not the complement of DACP %b", dacn, dacp));
        if (rst_n === 1'b1) begin
            if ($realtime != last_fall)
                fail("DAC moved away from a falling clock edge");
            if (sample === 1'b1 && dacp !== SAMPLE_CODE)
                fail("DAC left the sampling code while SAMPLE is high");
            if (cycle == 0 || cycle == 1)
                fail($sformatf("DAC moved in cycle %0d, before the first decision", cycle));
            if (cycle > 11)
                fail("DAC moved while the controller is idle");
        end
    end

    // VALID
    realtime valid_rise_time = 0.0;

    always @(valid) begin
        if (rst_n === 1'b1) begin
            if ($realtime != last_fall)
                fail("VALID moved away from a falling clock edge");
            if (valid === 1'b1)
                valid_rise_time = $realtime;
            else if ($realtime - valid_rise_time < PERIOD - 0.002
                     || $realtime - valid_rise_time > PERIOD + 0.002)
                fail($sformatf("VALID high for %0.3f ns", $realtime - valid_rise_time));
        end
    end

    // INPUTS
    // Positions are in LSB on the transfer curve, so code n spans n to n + 1.
    // Edge inputs sit 0.02 LSB from a code edge, never on it.
    real positions[$];
    int  seed = 7;

    task automatic add_edge(input int code);
        if (code >= 1 && code <= 1023) begin
            positions.push_back(code - 0.02);
            positions.push_back(code + 0.02);
        end
    endtask

    task automatic build_inputs;
        real ends[15] = '{-300.0, -10.0, -0.7, 0.05, 0.5, 0.95, 1.05, 1.5,
                          1022.5, 1022.95, 1023.05, 1023.5, 1024.2, 1040.0, 1400.0};

        // Ends and beyond full scale
        foreach (ends[i])
            positions.push_back(ends[i]);

        // Code edges at every carry
        for (int k = 0; k <= 10; k++) begin
            add_edge((1 << k) - 1);
            add_edge(1 << k);
            add_edge((1 << k) + 1);
            add_edge(1024 - (1 << k));
            add_edge(1024 - (1 << k) + 1);
            add_edge(512 + (1 << k));
            add_edge(512 - (1 << k));
        end

        // Code centres
        for (int code = 0; code < 1024; code += 37)
            positions.push_back(code + 0.5);
        for (int code = 500; code <= 524; code++)
            positions.push_back(code + 0.5);

        // Random positions
        // Drawn on a 0.001 LSB grid and offset by half a step so none lands on an edge.
        for (int i = 0; i < RANDOM_INPUTS; i++)
            positions.push_back(-8.0 + (($urandom(seed) % 1040000) + 0.5) / 1000.0);
    endtask

    task automatic apply_input(input real position);
        real differential;
        differential = (position - 512.0) * LSB;
        vinp = VCM + differential / 2.0;
        vinn = VCM - differential / 2.0;
    endtask

    // STIMULUS
    // Resets and idle spells are placed at fixed conversions. Each reset lands a
    // number of half clocks after the SAMPLE rise, in the sampling window, in
    // the search or in the last cycle. An interrupted conversion is repeated
    // with the same input.
    int reset_at[4]    = '{40, 121, 233, 350};
    int reset_delay[4] = '{2, 9, 16, 23};       // half clocks after the SAMPLE rise
    int idle_at[2]     = '{80, 300};
    int next_reset = 0;
    int next_idle = 0;

    task automatic finish_bench;
        if (converting)
            fail("a conversion was still open at the end");
        if (completed != positions.size())
            fail($sformatf("%0d conversions completed out of %0d", completed, positions.size()));
        $display("%0d conversions and %0d resets in %0d clocks", completed, interrupted, clocks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    initial begin
        int index;

        build_inputs();

        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        start = 1'b1;

        index = 0;
        while (index < positions.size()) begin
            @(posedge sample);
            apply_input(positions[index]);

            if (next_reset < $size(reset_at) && index == reset_at[next_reset]) begin
                #(reset_delay[next_reset] * HALF_PERIOD + 5.0);
                rst_n = 1'b0;
                repeat (2) @(posedge clk);
                #1 rst_n = 1'b1;
                next_reset++;
                interrupted++;
                continue;
            end

            if (next_idle < $size(idle_at) && index == idle_at[next_idle]) begin
                @(posedge clk);
                #1 start = 1'b0;
                repeat (30) @(posedge clk);
                #1 start = 1'b1;
                next_idle++;
            end

            if (index == positions.size() - 1) begin
                @(posedge clk);
                #1 start = 1'b0;
            end
            index++;
        end

        repeat (20) @(posedge clk);
        finish_bench();
    end

endmodule
