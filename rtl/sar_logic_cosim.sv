// SAR logic wrapper for d_cosim

`timescale 1ns/1ps

// Icarus co-simulation passes at most 32 bits through one port, so the
// outputs take two vectors. In a d_cosim instance every vector is listed
// most significant bit first, inputs first, then control, then references.
//
//   Vector     Bits    Signals
//   inputs     4:0     CLK RST_N EN MODE Q
//   control    13:0    SAMPLE CLKC FAST REF_HPD REF_LND DOUT[7:0] DVALID
//   references 31:0    REF_HP[7:0] REF_HN[7:0] REF_LP[7:0] REF_LN[7:0]

module sar_logic_cosim (
    input  wire [4:0]  inputs,
    output wire [13:0] control,
    output wire [31:0] references
);

    sar_logic logic_core (
        .CLK(inputs[4]),
        .RST_N(inputs[3]),
        .EN(inputs[2]),
        .MODE(inputs[1]),
        .Q(inputs[0]),
        .SAMPLE(control[13]),
        .CLKC(control[12]),
        .FAST(control[11]),
        .REF_HPD(control[10]),
        .REF_LND(control[9]),
        .DOUT(control[8:1]),
        .DVALID(control[0]),
        .REF_HP(references[31:24]),
        .REF_HN(references[23:16]),
        .REF_LP(references[15:8]),
        .REF_LN(references[7:0])
    );

endmodule
