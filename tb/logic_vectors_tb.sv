// Plays decision streams from a file through the logic and prints each flagged code
`timescale 1ns/1ps
module logic_vectors_tb;
    logic [3:0] inputs;
    logic [11:0] outputs;
    integer conversions, unstable;
    realtime last_change;

    badc_logic dut (.inputs(inputs), .outputs(outputs));

    `include "tb/decision_streams.svh"

    initial begin
        unstable = 0;
        last_change = 0;
        inputs = 4'b0000;
        #(2 * PERIOD);
        inputs[3] = 1'b1;

        // two edges through the reset synchronizer, then slot 10
        cycle_with(0);
        cycle_with(0);
        cycle_with(0);
        play_streams(8, conversions);
        $display("unstable = %0d", unstable);
        $finish;
    end

    // DOUT must hold from one period before VALID rises until VALID falls
    always @(outputs[9:0]) begin
        last_change = $realtime;
        if (outputs[11]) unstable = unstable + 1;
    end

    always @(posedge outputs[11]) begin
        if ($realtime - last_change < 900) unstable = unstable + 1;
        $display("code = %0d", outputs[9:0]);
    end
endmodule
