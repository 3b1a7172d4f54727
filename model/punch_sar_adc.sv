// punch-sar on the model: the SAR logic driving the real-number model of the analog core,
// with the IP's own pins

`timescale 1ns/1ps

module punch_sar_adc (
    input  real        VINP,
    input  real        VINN,
    input  real        VREF,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       MODE,
    output logic [7:0] DOUT,
    output logic       DVALID
);

    // Logic to core
    logic q, valid;
    logic sample, clkc, fast, ref_hpd, ref_lnd;
    logic [7:0] ref_hp, ref_hn, ref_lp, ref_ln;

    sar_logic logic_block (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .MODE(MODE), .Q(q),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .DOUT(DOUT), .DVALID(DVALID)
    );

    punch_sar_model core (
        .VINP(VINP), .VINN(VINN), .VREF(VREF),
        .SAMPLE(sample), .CLKC(clkc), .FAST(fast),
        .REF_HP(ref_hp), .REF_HN(ref_hn), .REF_LP(ref_lp), .REF_LN(ref_ln),
        .REF_HPD(ref_hpd), .REF_LND(ref_lnd), .Q(q), .VALID(valid)
    );

endmodule
