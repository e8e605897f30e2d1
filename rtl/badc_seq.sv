// Conversion sequencer: 11-cycle counter, SHA sample select and decision decode.
// Every flip-flop is clocked by p2 rising, half a period from each comparator decision,
// so the latched decision (dp, dn) is stable when it is taken. slot is the cycle that
// the coming edge starts; the decision taken at that edge is D(slot), or D11 at slot 0.
`timescale 1ns/1ps
module badc_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dp,
    input  logic       dn,
    output logic [3:0] slot,
    output logic signed [1:0] decision,
    output logic       samp
);
    logic [3:0] cycle;

    assign slot     = (cycle == 4'd10) ? 4'd0 : cycle + 4'd1;
    assign decision = (dp && !dn) ? 2'sd1 : (dn && !dp) ? -2'sd1 : 2'sd0;

    // samp is high from the p2 of cycle 10 to the p2 of cycle 0, so the SHA's input
    // latch (transparent in p2) passes it to the p1 of cycle 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 4'd9;
            samp  <= 1'b0;
        end else begin
            cycle <= slot;
            samp  <= (slot == 4'd10);
        end
    end
endmodule
