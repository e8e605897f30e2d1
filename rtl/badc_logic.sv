// Converter logic with one input and one output vector, as d_cosim needs
`timescale 1ns/1ps
module badc_logic (
    input  logic [3:0]  inputs,   // {rst_n, dn, dp, clk}, clk is p2
    output logic [11:0] outputs   // {valid, samp, code[9:0]}
);
    logic [3:0] cycle;
    logic [3:0] slot;
    logic signed [1:0] decision;
    logic samp;
    logic valid;
    logic [9:0] code;

    badc_seq sequencer (
        .clk(inputs[0]), .rst_n(inputs[3]), .dp(inputs[1]), .dn(inputs[2]),
        .cycle(cycle), .slot(slot), .decision(decision), .samp(samp)
    );

    badc_correct correction (
        .clk(inputs[0]), .rst_n(inputs[3]), .slot(slot), .decision(decision),
        .code(code), .valid(valid)
    );

    assign outputs = {valid, samp, code};
endmodule
