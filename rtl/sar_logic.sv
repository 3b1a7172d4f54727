// SAR control logic

`timescale 1ns/1ps

module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       MODE,
    input  logic       Q,
    output logic       SAMPLE,
    output logic       CLKC,
    output logic       FAST,
    output logic [7:0] REF_HP,
    output logic [7:0] REF_HN,
    output logic [7:0] REF_LP,
    output logic [7:0] REF_LN,
    output logic       REF_HPD,
    output logic       REF_LND,
    output logic [7:0] DOUT,
    output logic       DVALID
);

    localparam logic [5:0] LAST_FAST = 6'd9;
    localparam logic [5:0] LAST_LOW_POWER = 6'd49;

    // Sampling state of the DAC copies. From it the first trial moves the high
    // copies and the low copies down by 3 VREF/8, which keeps the NAND3 inputs
    // out of the range above about 0.6 V where they lose gain and gives the
    // NOR3 stage gate drive up to where the NAND3 stage takes over.
    localparam logic [7:0] HIGH_SAMPLE = 8'he0;
    localparam logic [7:0] LOW_SAMPLE = 8'hdf;

    logic       reset_meta, reset_n;
    logic       mode_meta, mode_sync;
    logic       converting, frame_low_power;
    logic [5:0] cycle;
    logic [7:0] test_bit, trial;
    logic       evaluate;

    logic       boundary;
    logic       converting_next, frame_low_power_next;
    logic [5:0] cycle_next;
    logic [7:0] test_bit_next, trial_next;
    logic       in_conversion_next;

    // Synchronise the reset release
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // Synchronise MODE. These two flops are cleared by the pin itself, so
    // they have settled when the first frame boundary after reset latches them.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            mode_meta <= 1'b0;
            mode_sync <= 1'b0;
        end else begin
            mode_meta <= MODE;
            mode_sync <= mode_meta;
        end
    end

    // Step through the frame
    always_comb begin
        boundary = !converting
                   || cycle == (frame_low_power ? LAST_LOW_POWER : LAST_FAST);
        if (boundary) begin
            converting_next = EN;
            frame_low_power_next = mode_sync;
            cycle_next = 6'd0;
        end else begin
            converting_next = 1'b1;
            frame_low_power_next = frame_low_power;
            cycle_next = cycle + 6'd1;
        end
    end

    // Take the decision and set the next trial bit
    always_comb begin
        test_bit_next = test_bit >> 1;
        trial_next = (trial & ~test_bit) | (Q ? test_bit : 8'd0) | test_bit_next;
        if (converting && cycle == 6'd0) begin
            test_bit_next = 8'b1000_0000;
            trial_next = 8'b1000_0000;
        end
        in_conversion_next = test_bit_next != 8'd0;
    end

    // Register the state
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            converting <= 1'b0;
            frame_low_power <= 1'b0;
            cycle <= 6'd0;
            test_bit <= 8'd0;
            trial <= 8'd0;
        end else begin
            converting <= converting_next;
            frame_low_power <= frame_low_power_next;
            cycle <= cycle_next;
            test_bit <= test_bit_next;
            trial <= trial_next;
        end
    end

    // Register every output to keep glitches off the DAC switches. FAST takes
    // mode_meta, which is the value mode_sync holds after this edge.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            SAMPLE <= 1'b0;
            evaluate <= 1'b0;
            FAST <= 1'b1;
            REF_HP <= HIGH_SAMPLE;
            REF_HN <= HIGH_SAMPLE;
            REF_LP <= LOW_SAMPLE;
            REF_LN <= LOW_SAMPLE;
            REF_HPD <= 1'b0;
            REF_LND <= 1'b1;
            DOUT <= 8'd0;
            DVALID <= 1'b0;
        end else begin
            SAMPLE <= converting_next && cycle_next == 6'd0;
            evaluate <= in_conversion_next;
            FAST <= !(frame_low_power_next && mode_meta);
            REF_HP <= in_conversion_next ? ~trial_next : HIGH_SAMPLE;
            REF_HN <= in_conversion_next ? trial_next : HIGH_SAMPLE;
            REF_LP <= in_conversion_next ? ~trial_next : LOW_SAMPLE;
            REF_LN <= in_conversion_next ? trial_next : LOW_SAMPLE;
            REF_HPD <= in_conversion_next;
            REF_LND <= !in_conversion_next;
            DVALID <= test_bit == 8'b0000_0001;
            if (test_bit == 8'b0000_0001)
                DOUT <= trial_next;
        end
    end

    // Gate the comparator clock. The window flop changes only after a rising
    // edge of CLK, when ~CLK is already low, so the gate cannot glitch as long
    // as the inverter is faster than the flop.
`ifdef SYNTHESIS
    // Synthesis takes the kit's gating cell on the inverted clock, so the
    // flow times CLKC as a clock. Its latch is open while CLK is high and
    // holds the window through the low half, which removes the race above.
    // A reset in the low half then ends CLKC at the next rising edge of CLK
    // instead of at once.
    sky130_fd_sc_hd__dlclkp_1 comparator_clock_gate (
        .CLK(~CLK),
        .GATE(evaluate),
        .GCLK(CLKC)
    );
`else
    assign CLKC = ~CLK & evaluate;
`endif

endmodule
