// SAR logic testbench

`timescale 1ns/1ps

module sar_logic_tb;

    localparam real FAST_HALF_NS = 250.0;
    localparam real LOW_POWER_HALF_NS = 1000.0;
    localparam int WAIT_LIMIT = 200;
    localparam int SHOWN_FAILURES = 30;

    logic       clk = 1'b0;
    logic       rst_n, en, mode, q;
    wire        sample, clkc, fast, ref_hpd, ref_lnd, dvalid;
    wire  [7:0] ref_hp, ref_hn, ref_lp, ref_ln, dout;
    wire [45:0] outputs = {sample, clkc, fast, ref_hp, ref_hn, ref_lp, ref_ln,
                           ref_hpd, ref_lnd, dout, dvalid};

    real half_period_ns = FAST_HALF_NS;
    real vid_lsb = 0.0;
    real decide_ns = 20.0;

    int passed = 0;
    int failed = 0;
    string section = "setup";

    sar_logic dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode), .Q(q),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .DOUT(dout), .DVALID(dvalid)
    );

    always #(half_period_ns) clk = ~clk;

    // Comparator model
    // It compares the input with the trial code on the DAC lines, reports
    // decide_ns after CLKC rises and holds its decision through precharge.
    always @(posedge clkc) begin : comparator
        logic decision;
        decision = vid_lsb > $itor(ref_hn) - 128.0;
        #(decide_ns);
        if (clkc)
            q = decision;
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

    // Reference frame model
    // It tracks the cycle that the outputs must show, from the pins alone.
    int         position = -1;
    int         reset_edges = 0;
    logic       frame_low_power = 1'b0;
    logic       mode_first = 1'b0, mode_second = 1'b0;
    logic       fast_expected = 1'b1;
    logic [7:0] dout_expected = 8'd0;
    real        frame_vid = 0.0;
    int         conversions_expected = 0;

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
                    frame_vid <= vid_lsb;
                if (position == 8) begin
                    dout_expected <= ideal_code(frame_vid);
                    conversions_expected <= conversions_expected + 1;
                end
            end
        end
    end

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
            trial = trial_code(ideal_code(frame_vid), position);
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

    // Convert one input in the next frame
    task automatic convert(input real lsb);
        int edges;
        edges = 0;
        while (sample !== 1'b1 && edges < WAIT_LIMIT) begin
            @(posedge clk);
            #0.01;
            edges++;
        end
        check(sample === 1'b1, "no frame started");
        vid_lsb = lsb;
        edges = 0;
        while (dvalid !== 1'b1 && edges < WAIT_LIMIT) begin
            @(posedge clk);
            #0.01;
            edges++;
        end
        check(dvalid === 1'b1, "no hand-off cycle");
        check(dout == ideal_code(lsb), $sformatf("input %.1f LSB gave %0d, expected %0d",
                                                  lsb, dout, ideal_code(lsb)));
        $display("  input %7.1f LSB  code %3d  expected %3d", lsb, dout, ideal_code(lsb));
    endtask

    // Convert an input at the middle of a code's bin
    task automatic convert_code(input int code);
        convert($itor(code) - 127.5);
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
        q = 1'bx;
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
        start("late decisions");
        decide_ns = FAST_HALF_NS - 1.0;
        convert_code(170);
        convert_code(85);
        decide_ns = 20.0;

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
        mode = 1'b1;
        half_period_ns = LOW_POWER_HALF_NS;
        convert_code(150);
        start("low-power mode codes");
        convert_code(128);
        convert_code(0);
        convert_code(255);
        convert_code(77);
        wait_position(30);

        // Change back to fast in mid-frame together with the clock
        start("mode change to fast in mid-frame");
        wait_position(3);
        mode = 1'b0;
        half_period_ns = FAST_HALF_NS;
        wait_position(20);
        convert_code(99);
        convert_code(160);

        // Change to low-power in the last conversion cycle, too late for the
        // synchroniser, so the next frame still runs as fast
        start("mode change at the frame boundary");
        wait_position(8);
        mode = 1'b1;
        half_period_ns = LOW_POWER_HALF_NS;
        convert_code(12);
        convert_code(240);
        mode = 1'b0;
        half_period_ns = FAST_HALF_NS;
        convert_code(131);
        convert_code(131);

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

        // Totals
        start("totals");
        en = 1'b0;
        wait_cycles(25);
        check(conversions_seen == conversions_expected,
              $sformatf("%0d hand-off cycles, expected %0d", conversions_seen, conversions_expected));
        check(clkc_pulses == 8 * conversions_expected + 5,
              $sformatf("%0d comparator clock pulses, expected %0d", clkc_pulses,
                        8 * conversions_expected + 5));
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "SAR logic testbench failed");
        $finish;
    end

endmodule
