// SAR logic testbench

`timescale 1ns/1ps

module sar_logic_tb;

    localparam real FAST_HALF_NS = 250.0;
    localparam real LOW_POWER_HALF_NS = 1000.0;
    localparam real VREF_VOLTS = 0.5;
    localparam real LSB_VOLTS = VREF_VOLTS / 128.0;
    localparam real COMMON_MODE_VOLTS = 0.55;
    localparam int WAIT_LIMIT = 200;
    localparam int SHOWN_FAILURES = 30;
    localparam int unsigned SEED = 32'd20240611;

    // The specification's limit on the code error of the whole converter
    localparam int MODEL_TOLERANCE_LSB = 2;

    logic       clk = 1'b0;
    bit         clock_running = 1'b1;
    logic       rst_n, en, mode;
    wire        q, valid;
    wire        sample, clkc, fast, ref_hpd, ref_lnd, dvalid;
    wire  [7:0] ref_hp, ref_hn, ref_lp, ref_ln, dout;
    wire [45:0] outputs = {sample, clkc, fast, ref_hp, ref_hn, ref_lp, ref_ln,
                           ref_hpd, ref_lnd, dout, dvalid};

    real half_period_ns = FAST_HALF_NS;
    real vid_lsb = 0.0;
    real common_mode = COMMON_MODE_VOLTS;
    real vinp = COMMON_MODE_VOLTS, vinn = COMMON_MODE_VOLTS;
    real vref = VREF_VOLTS;
    real offset_lsb = 0.0;

    int passed = 0;
    int failed = 0;
    string section = "setup";

    sar_logic dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode), .Q(q),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .DOUT(dout), .DVALID(dvalid)
    );

    // Analog core, the real-number model with +define+PUNCH_SAR_MODEL
`ifdef PUNCH_SAR_MODEL
    punch_sar_model core (
`else
    sar_core_behavioural core (
`endif
        .VINP(vinp), .VINN(vinn), .VREF(vref),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .Q(q), .VALID(valid)
    );

    // Generate the clock
    // A stopped clock holds its level, and the next edge comes at once when
    // it runs again.
    always begin
        #(half_period_ns);
        wait (clock_running);
        clk = ~clk;
    end

    // Record one check
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= SHOWN_FAILURES)
                $display("  FAIL %.3f ns %s: %s", $realtime, section, what);
        end
    endtask

    // Find an unknown or floating bit
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on
    // concatenations.
    function automatic bit unknown(input logic [45:0] value);
        return (^value) === 1'bx;
    endfunction

    // Ideal code of an input in LSB
    function automatic logic [7:0] ideal_code(input real lsb);
        real level;
        level = $floor(lsb) + 128.0;
        if (level < 0.0)
            return 8'd0;
        if (level > 255.0)
            return 8'd255;
        return 8'($rtoi(level));
    endfunction

    // Trial code of a conversion cycle (1 to 8)
    function automatic logic [7:0] trial_code(input logic [7:0] code, input int position);
        int under_test;
        under_test = 8 - position;
        return (code & ~8'((1 << (under_test + 1)) - 1)) | 8'(1 << under_test);
    endfunction

    // Draw from a fixed-seed xorshift sequence
    int unsigned random_state = SEED;

    function automatic real random_real(input real low, input real high);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        return low + (high - low) * $itor(random_state >> 8) / 16777216.0;
    endfunction

    function automatic int random_int(input int low, input int high);
        return low + $rtoi($floor(random_real(0.0, 1.0) * $itor(high - low + 1)));
    endfunction

    // Set the comparator offset and decision time of the behavioural core
    task automatic set_offset(input real lsb);
`ifndef PUNCH_SAR_MODEL
        offset_lsb = lsb;
        core.offset_volts = lsb * LSB_VOLTS;
`endif
    endtask

    task automatic set_decide(input real ns);
`ifndef PUNCH_SAR_MODEL
        core.decide_ns = ns;
`endif
    endtask

    // Code error that the analog core may add
    function automatic int tolerance_lsb();
`ifdef PUNCH_SAR_MODEL
        return MODEL_TOLERANCE_LSB;
`else
        return $rtoi($ceil(offset_lsb < 0.0 ? -offset_lsb : offset_lsb));
`endif
    endfunction

    // Apply a differential input around the common mode
    task automatic set_input(input real lsb);
        vid_lsb = lsb;
        vinp = common_mode + lsb * LSB_VOLTS / 2.0;
        vinn = common_mode - lsb * LSB_VOLTS / 2.0;
    endtask

    // Reference frame model
    // It tracks the cycle that the outputs must show from the pins, and the
    // code from the decisions that the logic takes at each rising edge.
    int         position = -1;
    int         reset_edges = 0;
    logic       frame_low_power = 1'b0;
    logic       mode_first = 1'b0, mode_second = 1'b0;
    logic       fast_expected = 1'b1;
    logic [7:0] code_decided = 8'd0;
    logic [7:0] dout_expected = 8'd0;
    int         conversions_expected = 0;
    int         clkc_expected = 0;

    always @(posedge clk or negedge rst_n) begin : frame_model
        logic boundary, low_power_next;
        if (!rst_n) begin
            reset_edges <= 0;
            mode_first <= 1'b0;
            mode_second <= 1'b0;
            position <= -1;
            frame_low_power <= 1'b0;
            fast_expected <= 1'b1;
            dout_expected <= 8'd0;
        end else begin
            mode_first <= mode;
            mode_second <= mode_first;
            if (reset_edges < 2) begin
                reset_edges <= reset_edges + 1;
            end else begin
                boundary = position == -1 || position == (frame_low_power ? 49 : 9);
                low_power_next = boundary ? mode_second : frame_low_power;
                position <= boundary ? (en ? 0 : -1) : position + 1;
                frame_low_power <= low_power_next;
                fast_expected <= !(low_power_next && mode_first);
                if (position == 0)
                    code_decided <= 8'd0;
                if (position >= 1 && position <= 8)
                    code_decided[8 - position] <= q;
                if (position == 8) begin
                    dout_expected <= {code_decided[7:1], q};
                    conversions_expected <= conversions_expected + 1;
                end
            end
        end
    end

    always @(negedge clk)
        if (rst_n === 1'b1 && position >= 1 && position <= 8)
            clkc_expected++;

    // Compare every output with the model
    task automatic check_outputs(input bit low_half);
        logic [7:0] trial;
        bit converting, known;
        known = !unknown(outputs);
        check(known, "an output is unknown");
        if (!known)
            return;
        converting = position >= 1 && position <= 8;
        check(sample == (position == 0), $sformatf("SAMPLE %b in cycle %0d", sample, position));
        check(clkc == (low_half && converting), $sformatf("CLKC %b in cycle %0d", clkc, position));
        check(dvalid == (position == 9), $sformatf("DVALID %b in cycle %0d", dvalid, position));
        check(dout == dout_expected, $sformatf("DOUT %0d, expected %0d", dout, dout_expected));
        check(fast == fast_expected, $sformatf("FAST %b, expected %b", fast, fast_expected));
        if (converting) begin
            trial = trial_code(code_decided, position);
            check(ref_hn == trial && ref_ln == trial && ref_hp == ~trial && ref_lp == ~trial
                  && ref_hpd && !ref_lnd,
                  $sformatf("cycle %0d trial %b, expected %b", position, ref_hn, trial));
        end else begin
            check(ref_hp == 8'he0 && ref_hn == 8'he0 && ref_lp == 8'hdf && ref_ln == 8'hdf
                  && !ref_hpd && ref_lnd,
                  $sformatf("DAC not in its sampling state in cycle %0d", position));
        end
    endtask

    always @(posedge clk) begin
        #0.001;
        check_outputs(1'b0);
    end

    always @(negedge clk) begin
        #0.001;
        check_outputs(1'b1);
    end

    // Count strobes and code changes
    int conversions_seen = 0;
    int clkc_pulses = 0;

    always @(posedge dvalid)
        conversions_seen++;

    always @(posedge clkc) begin
        clkc_pulses++;
        check(clk == 1'b0, "CLKC rose while CLK is high");
    end

    always @(dout) begin
        #0.0005;
        if (rst_n === 1'b1)
            check(position == 9, "DOUT changed outside the start of the hand-off cycle");
    end

    // Watch the outputs while the clock is stopped
    always @(outputs)
        if (!clock_running && rst_n === 1'b1)
            check(1'b0, "an output changed while the clock was stopped");

    // Wait for a number of rising edges
    // Return 1 ns after the last edge, so inputs set next never race it.
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Wait for a cycle of the frame model, within a limit
    task automatic wait_position(input int target);
        int edges;
        edges = 0;
        while (position != target && edges < WAIT_LIMIT) begin
            @(negedge clk);
            edges++;
        end
        check(position == target, $sformatf("cycle %0d not reached in %0d cycles", target, WAIT_LIMIT));
    endtask

    // Wait for one half of a cycle of the frame model
    // Look just after each edge, once the model has moved, and return 1 ns
    // after the edge that starts the half.
    task automatic wait_phase(input int target, input logic level);
        int edges;
        edges = 0;
        while (!(position == target && clk == level) && edges < 2 * WAIT_LIMIT) begin
            @(clk);
            #0.001;
            edges++;
        end
        #0.999;
        check(position == target && clk == level,
              $sformatf("cycle %0d with CLK %b not reached", target, level));
    endtask

    // Wait for the next frame to start sampling
    task automatic wait_sample();
        int edges;
        edges = 0;
        while (sample !== 1'b1 && edges < WAIT_LIMIT) begin
            @(posedge clk);
            #0.01;
            edges++;
        end
        check(sample === 1'b1, "no frame started");
    endtask

    // Wait for the hand-off cycle and check the code against the ideal
    task automatic finish_conversion();
        int edges, error;
        edges = 0;
        while (dvalid !== 1'b1 && edges < WAIT_LIMIT) begin
            @(posedge clk);
            #0.01;
            edges++;
        end
        check(dvalid === 1'b1, "no hand-off cycle");
        error = int'(dout) - int'(ideal_code(vid_lsb));
        check((error < 0 ? -error : error) <= tolerance_lsb(),
              $sformatf("input %.3f LSB gave %0d, expected %0d within %0d",
                        vid_lsb, dout, ideal_code(vid_lsb), tolerance_lsb()));
        $display("  input %7.1f LSB  code %3d  expected %3d", vid_lsb, dout, ideal_code(vid_lsb));
    endtask

    // Convert one input in the next frame
    task automatic convert(input real lsb);
        wait_sample();
        set_input(lsb);
        finish_conversion();
    endtask

    // Convert an input at the middle of a code's bin
    task automatic convert_code(input int code);
        convert($itor(code) - 127.5);
    endtask

    // Convert random inputs at random common modes, one every frame
    task automatic convert_random(input int count);
        repeat (count) begin
            common_mode = random_real(0.25, 0.85);
            convert(random_real(-134.0, 134.0));
        end
        common_mode = COMMON_MODE_VOLTS;
    endtask

    // Stop the clock in one half of a conversion cycle, then run it again
    task automatic convert_stopped(input real lsb, input int stop_position, input logic level,
                                   input real stop_ns, input real lsb_while_stopped);
        wait_sample();
        set_input(lsb);
        wait_phase(stop_position, level);
        clock_running = 1'b0;
        #(stop_ns / 2.0);
        if (lsb_while_stopped != lsb)
            set_input(lsb_while_stopped);
        #(stop_ns / 2.0);
        check(clk == level, "the clock moved while stopped");
        clock_running = 1'b1;
        finish_conversion();
    endtask

    // Count hand-off cycles over whole frames
    task automatic check_rate(input int period, input int frames);
        int high_cycles, since_last;
        bit seen;
        high_cycles = 0;
        since_last = 0;
        seen = 1'b0;
        repeat (period * frames) begin
            @(posedge clk);
            #0.01;
            since_last++;
            if (dvalid) begin
                if (seen)
                    check(since_last == period,
                          $sformatf("DVALID %0d cycles after the last, expected %0d", since_last, period));
                high_cycles++;
                since_last = 0;
                seen = 1'b1;
            end
        end
        check(high_cycles == frames,
              $sformatf("DVALID high in %0d of %0d cycles, expected %0d", high_cycles,
                        period * frames, frames));
        $display("  DVALID high in %0d of %0d cycles", high_cycles, period * frames);
    endtask

    // Reset between two edges and check the first frame
    task automatic reset_at(input int cycles, input real fraction);
        wait_cycles(cycles);
        #(fraction * 2.0 * half_period_ns);
        rst_n = 1'b0;
        #1;
        check(dout == 8'd0 && dvalid == 1'b0 && sample == 1'b0 && clkc == 1'b0,
              "outputs not cleared at once by reset");
        wait_cycles(random_int(1, 3));
        #(random_real(0.1, 0.9) * 2.0 * half_period_ns);
        rst_n = 1'b1;
        wait_cycles(2);
        check(sample === 1'b0, "a frame started before the third edge after reset");
        wait_cycles(1);
        check(sample === 1'b1, "first frame did not start at the third edge after reset");
    endtask

    // Change the mode and the clock together
    task automatic set_mode(input logic low_power);
        mode = low_power;
        half_period_ns = low_power ? LOW_POWER_HALF_NS : FAST_HALF_NS;
    endtask

    // Start a new section of the test
    task automatic start(input string name);
        section = name;
        $display("%s", name);
    endtask

    int codes[12] = '{128, 127, 0, 1, 254, 255, 2, 64, 85, 170, 191, 253};

    initial begin
        // Reset with the comparator unknown
        start("reset");
        en = 1'b0;
        mode = 1'b0;
        set_input(0.0);
        #0.1;
        rst_n = 1'b0;
        #1;
        check(!unknown(outputs), "an output is unknown at reset");
        check(dout == 8'd0 && dvalid == 1'b0, "DOUT or DVALID not cleared by reset");
        wait_cycles(3);
        #100;
        rst_n = 1'b1;
        en = 1'b1;
        wait_cycles(3);
        check(sample === 1'b1, "first frame did not start at the third edge after reset");

        // Convert in fast mode
        start("fast mode codes");
        foreach (codes[index])
            convert_code(codes[index]);
        convert(-300.0);
        convert(300.0);

        // Convert just either side of two transitions
        start("inputs near transitions");
        convert(1e-3);
        convert(-1e-3);
        convert(64.0 - 1e-3);
        convert(64.0 + 1e-3);

        // Decide 1 ns before the rising edge
`ifndef PUNCH_SAR_MODEL
        start("late decisions");
        set_decide(FAST_HALF_NS - 1.0);
        convert_code(170);
        convert_code(85);
        set_decide(20.0);
`endif

        // Convert random inputs, checking the hand-off rate
        start("random inputs in fast mode");
        fork
            check_rate(10, 40);
            convert_random(40);
        join

        // Drop EN in mid-frame, so the frame finishes and the next one is skipped
        start("enable low");
        wait_position(3);
        en = 1'b0;
        wait_position(9);
        wait_cycles(25);
        check(position == -1, "conversions continue with EN low");

        // Pulse EN between two edges, which must not start a frame
        start("enable pulse between edges");
        @(posedge clk);
        #10;
        en = 1'b1;
        #(FAST_HALF_NS);
        en = 1'b0;
        wait_cycles(12);
        check(position == -1, "an EN pulse between edges started a frame");

        // Enable again, low for a few edges inside a frame only
        start("enable high");
        en = 1'b1;
        convert_code(33);
        wait_position(2);
        en = 1'b0;
        wait_position(5);
        en = 1'b1;
        convert_code(222);

        // Change to low-power in mid-frame together with the clock
        start("mode change to low-power in mid-frame");
        wait_position(4);
        set_mode(1'b1);
        convert_code(150);
        start("low-power mode codes");
        convert_code(128);
        convert_code(0);
        convert_code(255);
        convert_code(77);
        start("random inputs in low-power mode");
        fork
            check_rate(50, 12);
            convert_random(12);
        join

        // Drop EN in the idle part of a low-power frame
        start("enable low in a low-power frame");
        wait_position(20);
        en = 1'b0;
        wait_position(35);
        en = 1'b1;
        convert_code(19);
        wait_position(30);

        // Change back to fast in mid-frame together with the clock
        start("mode change to fast in mid-frame");
        wait_position(3);
        set_mode(1'b0);
        wait_position(20);
        convert_code(99);
        convert_code(160);

        // Change to low-power in the last conversion cycle, too late for the
        // synchroniser, so the next frame still runs as fast
        start("mode change at the frame boundary");
        wait_position(8);
        set_mode(1'b1);
        convert_code(12);
        convert_code(240);
        set_mode(1'b0);
        convert_code(131);
        convert_code(131);

        // Change the mode at random cycles
        start("random mode changes");
        repeat (12) begin
            wait_position(random_int(0, frame_low_power ? 49 : 9));
            set_mode(!mode);
            convert(random_real(-128.0, 128.0));
        end
        set_mode(1'b0);
        convert_code(200);

        // Reset in mid-conversion
        start("reset in mid-conversion");
        wait_position(5);
        #(FAST_HALF_NS / 2.0);
        rst_n = 1'b0;
        #1;
        check(dout == 8'd0 && dvalid == 1'b0 && sample == 1'b0 && clkc == 1'b0,
              "outputs not cleared at once by reset");
        wait_cycles(2);
        #10;
        rst_n = 1'b1;
        convert_code(45);

        // Reset at random instants in both modes
        start("random resets");
        repeat (10) begin
            set_mode(random_int(0, 1) == 1);
            reset_at(random_int(1, 60), random_real(0.05, 0.95));
            convert(random_real(-128.0, 128.0));
        end
        set_mode(1'b0);
        convert_code(3);

        // Stop the clock high and low, in conversion and in sampling
        start("clock stopped");
        convert_stopped(-40.5, 4, 1'b1, 20000.0, -40.5);
        convert_stopped(93.2, 6, 1'b0, 20000.0, 93.2);
        convert_stopped(10.5, 0, 1'b0, 5000.0, -70.7);
        convert_stopped(-5.5, 0, 1'b1, 5000.0, -5.5);
        convert_stopped(-127.9, 8, 1'b0, 50000.0, -127.9);
        convert_stopped(1.1, 9, 1'b1, 3000.0, 1.1);
        set_mode(1'b1);
        convert_code(64);
        convert_stopped(55.5, 30, 1'b1, 10000.0, 55.5);
        convert_stopped(-0.5, 5, 1'b0, 10000.0, -0.5);
        set_mode(1'b0);
        convert_code(190);

        // Convert with a comparator offset
`ifndef PUNCH_SAR_MODEL
        start("comparator offset");
        set_offset(0.6);
        convert_random(12);
        set_offset(-1.4);
        convert_random(12);
        set_offset(0.0);
        convert_code(128);
`endif

        // Totals
        start("totals");
        en = 1'b0;
        wait_cycles(25);
        check(conversions_seen == conversions_expected,
              $sformatf("%0d hand-off cycles, expected %0d", conversions_seen, conversions_expected));
        check(clkc_pulses == clkc_expected,
              $sformatf("%0d comparator clock pulses, expected %0d", clkc_pulses, clkc_expected));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
