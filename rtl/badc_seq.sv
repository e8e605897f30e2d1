// Conversion sequencer: 11-cycle counter, SHA sample select and decision capture
`timescale 1ns/1ps
module badc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    output logic [3:0] cycle,
    output logic signed [1:0] decision,
    output logic       capture,
    output logic       samp
);
    logic [3:0] next_cycle;

    assign next_cycle = (cycle == 4'd10) ? 4'd0 : cycle + 4'd1;

    // Every action is at CLK falling, half a period away from the comparators' decision.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= 4'd9;
            decision <= 2'sd0;
            capture  <= 1'b0;
            samp     <= 1'b0;
        end else begin
            cycle    <= next_cycle;
            decision <= (dp && !dn) ? 2'sd1 : (dn && !dp) ? -2'sd1 : 2'sd0;
            capture  <= 1'b1;
            samp     <= (next_cycle == 4'd10);
        end
    end
endmodule
