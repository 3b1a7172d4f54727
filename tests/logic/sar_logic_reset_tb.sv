// SAR logic reset test

`timescale 1ns/1ps

module sar_logic_reset_tb;

    localparam real FAST_HALF_NS = 250.0;
    localparam real LOW_POWER_HALF_NS = 1000.0;
    localparam int SHOWN_FAILURES = 30;

    logic       clk = 1'bx;
    bit         clock_running = 1'b0;
    logic       rst_n = 1'bx, en = 1'bx, mode = 1'bx, q = 1'bx;
    wire        sample, clkc, fast, ref_hpd, ref_lnd, dvalid;
    wire  [7:0] ref_hp, ref_hn, ref_lp, ref_ln, dout;
    wire [45:0] outputs = {sample, clkc, fast, ref_hp, ref_hn, ref_lp, ref_ln,
                           ref_hpd, ref_lnd, dout, dvalid};

    real half_period_ns = FAST_HALF_NS;
    bit  watching = 1'b0;
    int  passed = 0;
    int  failed = 0;
    int  unsigned random_state = 32'd7919;
    string section = "power-up";

    sar_logic dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .MODE(mode), .Q(q),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .DOUT(dout), .DVALID(dvalid)
    );

    // Generate the clock once it is started
    always begin
        #(half_period_ns);
        wait (clock_running);
        clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Answer each comparator clock pulse with a random known decision
    always @(posedge clkc) begin
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        #20;
        q = random_state[16];
    end

    // Record one check
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= SHOWN_FAILURES)
                $display("  FAIL %.3f ns %s: %s %b", $realtime, section, what, outputs);
        end
    endtask

    // Find an unknown or floating bit
    // The reduction stands in for $isunknown, which Icarus 13 gets wrong on
    // concatenations.
    function automatic bit unknown(input logic [45:0] value);
        return (^value) === 1'bx;
    endfunction

    // Check the outputs at every change and just after every clock edge
    always @(outputs)
        if (watching) begin
            #0;
            check(!unknown(outputs), "unknown output after a change");
        end

    always @(clk)
        if (watching) begin
            #0.001;
            check(!unknown(outputs), "unknown output after a clock edge");
        end

    // Start a new section of the test
    task automatic start(input string name);
        section = name;
        $display("%s", name);
    endtask

    // Run for a number of rising edges
    task automatic run_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    initial begin
        // Assert reset with every input and flop unknown and no clock
        start("reset with no clock and every input unknown");
        #5;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check(!unknown(outputs), "unknown output right after reset");
        check(sample === 1'b0 && clkc === 1'b0 && dvalid === 1'b0 && dout === 8'd0,
              "SAMPLE, CLKC, DVALID or DOUT not cleared by reset");
        check(fast === 1'b1 && ref_hp === 8'he0 && ref_hn === 8'he0 && ref_lp === 8'hdf
              && ref_ln === 8'hdf && ref_hpd === 1'b0 && ref_lnd === 1'b1,
              "FAST or the DAC not in its reset state");

        // Run the clock in reset with floating inputs
        start("clock running in reset with floating inputs");
        en = 1'bz;
        mode = 1'bz;
        q = 1'bz;
        clock_running = 1'b1;
        run_cycles(8);
        en = 1'bx;
        mode = 1'bx;
        q = 1'bx;
        run_cycles(4);

        // Release with EN low and the comparator still unknown
        start("idle after release");
        en = 1'b0;
        mode = 1'b0;
        #37;
        rst_n = 1'b1;
        run_cycles(25);

        // Convert in fast mode
        start("fast conversions");
        en = 1'b1;
        run_cycles(60);

        // Convert in low-power mode
        start("low-power conversions");
        mode = 1'b1;
        half_period_ns = LOW_POWER_HALF_NS;
        run_cycles(120);

        // Reset in mid-conversion with the comparator unknown
        start("reset in mid-conversion");
        run_cycles(3);
        #300;
        rst_n = 1'b0;
        q = 1'bx;
        run_cycles(3);
        #200;
        rst_n = 1'b1;
        run_cycles(110);

        // Reset in fast mode while the clock is stopped
        start("reset with the clock stopped");
        mode = 1'b0;
        half_period_ns = FAST_HALF_NS;
        run_cycles(57);
        clock_running = 1'b0;
        #700;
        rst_n = 1'b0;
        #700;
        rst_n = 1'b1;
        #700;
        clock_running = 1'b1;
        run_cycles(40);

        // Totals
        start("totals");
        watching = 1'b0;
        check(passed > 500, $sformatf("only %0d checks made", passed));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
