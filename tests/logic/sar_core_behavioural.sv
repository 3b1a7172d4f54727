// Behavioural SAR analog core

`timescale 1ns/1ps

module sar_core_behavioural (
    input  real        VINP,
    input  real        VINN,
    input  real        VREF,
    input  logic       SAMPLE,
    input  logic       CLKC,
    input  logic       FAST,
    input  logic [7:0] REF_HP,
    input  logic [7:0] REF_HN,
    input  logic [7:0] REF_LP,
    input  logic [7:0] REF_LN,
    input  logic       REF_HPD,
    input  logic       REF_LND,
    output logic       Q,
    output logic       VALID
);

    localparam real UNITS = 256.0;

    // Settings that the testbench may change between conversions
    real offset_volts = 0.0;
    real decide_ns = 20.0;

    // Move the bottom plates 1 ns after their selects, as the switch drivers
    // do. Selects that change at the edge where SAMPLE falls would otherwise
    // race the end of the track phase. Each count includes the copy's dummy
    // unit, which is held at VSS in the high N copy and at VREF in the low P copy.
    logic [8:0] plates_hp, plates_hn, plates_lp, plates_ln;
    assign #1 plates_hp = {1'b0, REF_HP} + {8'd0, REF_HPD};
    assign #1 plates_hn = {1'b0, REF_HN};
    assign #1 plates_lp = {1'b0, REF_LP} + 9'd1;
    assign #1 plates_ln = {1'b0, REF_LN} + {8'd0, REF_LND};

    real vinp_held = 0.0, vinn_held = 0.0;
    real held_hp = 0.0, held_hn = 0.0, held_lp = 0.0, held_ln = 0.0;
    real top_hp = 0.0, top_hn = 0.0, top_lp = 0.0, top_ln = 0.0;

    // Track the inputs, then conserve the top-plate charge
    always @(SAMPLE, VINP, VINN, VREF, plates_hp, plates_hn, plates_lp, plates_ln) begin
        if (SAMPLE !== 1'b0) begin
            vinp_held = VINP;
            vinn_held = VINN;
            held_hp = $itor(plates_hp);
            held_hn = $itor(plates_hn);
            held_lp = $itor(plates_lp);
            held_ln = $itor(plates_ln);
        end
        top_hp = vinp_held + VREF * ($itor(plates_hp) - held_hp) / UNITS;
        top_hn = vinn_held + VREF * ($itor(plates_hn) - held_hn) / UNITS;
        top_lp = vinp_held + VREF * ($itor(plates_lp) - held_lp) / UNITS;
        top_ln = vinn_held + VREF * ($itor(plates_ln) - held_ln) / UNITS;
    end

    // Start with no decision
    initial begin
        Q = 1'bx;
        VALID = 1'b0;
    end

    // Compare both copies, report decide_ns after CLKC rises and hold
    // the decision through precharge
    always @(posedge CLKC) begin : comparator
        real residue;
        logic decision;
        residue = ((top_hp - top_hn) + (top_lp - top_ln)) / 2.0 + offset_volts;
        decision = residue > 0.0;
        #(decide_ns);
        if (CLKC === 1'b1) begin
            Q = decision;
            VALID = 1'b1;
        end
    end

    always @(negedge CLKC)
        VALID = 1'b0;

endmodule
