// Converter logic with one input and one output vector, as d_cosim needs
`timescale 1ns/1ps
module badc_logic (
    input  logic [3:0]  inputs,   // {rst_n, dn, dp, clk}, clk is p2
    output logic [11:0] outputs   // {valid, samp, code[9:0]}
);
    logic [3:0] slot;
    logic signed [1:0] decision;
    logic samp;
    logic valid;
    logic [9:0] code;
    logic [1:0] reset_sync;
    logic rst_sync_n;

    // RST_N clears at once; its release is taken through two p2 stages, so a release
    // close to a p2 edge cannot leave the sequencer and the correction a cycle apart
    always_ff @(posedge inputs[0] or negedge inputs[3]) begin
        if (!inputs[3]) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    badc_seq sequencer (
        .clk(inputs[0]), .rst_n(rst_sync_n), .dp(inputs[1]), .dn(inputs[2]),
        .slot(slot), .decision(decision), .samp(samp)
    );

    badc_correct correction (
        .clk(inputs[0]), .rst_n(rst_sync_n), .slot(slot), .decision(decision),
        .code(code), .valid(valid)
    );

    assign outputs = {valid, samp, code};
endmodule
