// Redundancy correction. Decision D(k) arrives with cycle = k (D11 with cycle = 0)
// and is added with weight 2^(11-k). At D11 the sum S is turned into
// CODE = floor((S + 2048) / 4), clipped to 0..1023. VALID is withheld for the first
// conversion after reset, whose sample may carry the reset state.
`timescale 1ns/1ps
module badc_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] cycle,
    input  logic signed [1:0] decision,
    input  logic       capture,
    output logic [9:0] code,
    output logic       valid
);
    logic signed [12:0] sum;
    logic signed [12:0] term;
    logic signed [12:0] total;
    logic signed [12:0] shifted;
    logic               started;
    logic               armed;

    assign term    = (cycle == 4'd0) ? 13'(decision) : 13'(decision) <<< (4'd11 - cycle);
    assign total   = sum + term;
    assign shifted = (total + 13'sd2048) >>> 2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum     <= '0;
            code    <= '0;
            valid   <= 1'b0;
            started <= 1'b0;
            armed   <= 1'b0;
        end else if (capture) begin
            if (cycle == 4'd1) begin
                sum     <= term;
                started <= 1'b1;
            end else if (cycle == 4'd0) begin
                code  <= (shifted < 0) ? 10'd0 : (shifted > 13'sd1023) ? 10'd1023 : shifted[9:0];
                valid <= armed;
                armed <= started;
            end else begin
                sum <= total;
            end
        end
    end
endmodule
