// Redundancy correction and output handshake. Decision D(k) is added with weight
// 2^(11-k) at the edge that starts slot k, and D11 at slot 0 completes
// S = sum D(k) 2^(11-k) and CODE = floor((S + 2048) / 4), clipped to 0..1023.
// DOUT takes the code at slot 1 and holds it for 11 periods. VALID rises at slot 2
// and falls at slot 7, a pulse a conversion. The first conversion after reset is flagged
// like every other, since both OTAs store their offsets before its sample.
`timescale 1ns/1ps
module badc_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] slot,
    input  logic signed [1:0] decision,
    output logic [9:0] code,
    output logic       valid
);
    logic signed [12:0] sum;
    logic signed [12:0] term;
    logic signed [12:0] total;
    logic signed [12:0] shifted;
    logic [9:0]         result;
    logic               started;
    logic               complete;
    logic               flagged;

    assign term    = (slot == 4'd0) ? 13'(decision) : 13'(decision) <<< (4'd11 - slot);
    assign total   = sum + term;
    assign shifted = (total + 13'sd2048) >>> 2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum      <= '0;
            result   <= '0;
            code     <= '0;
            valid    <= 1'b0;
            started  <= 1'b0;
            complete <= 1'b0;
            flagged  <= 1'b0;
        end else begin
            // shift-add
            if (slot == 4'd1) sum <= term;
            else if (slot != 4'd0) sum <= total;

            // last decision
            if (slot == 4'd0) begin
                if (started) begin
                    result   <= (shifted < 0) ? 10'd0 : (shifted > 13'sd1023) ? 10'd1023 : shifted[9:0];
                    complete <= 1'b1;
                end
                started <= 1'b0;
            end

            // output update
            if (slot == 4'd1) begin
                if (complete) code <= result;
                flagged  <= complete;
                complete <= 1'b0;
                started  <= 1'b1;
            end

            // handshake
            if (slot == 4'd2) valid <= flagged;
            if (slot == 4'd7) valid <= 1'b0;
        end
    end
endmodule
