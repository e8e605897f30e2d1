// Plays decision streams through badc_logic and logs every output change for benches/logic_tb.py
`timescale 1ns/1ps
module logic_tb;
    logic [3:0] inputs;
    logic [11:0] outputs;
    integer conversions;

    badc_logic dut (.inputs(inputs), .outputs(outputs));

    `include "tb/decision_streams.svh"

    always @(outputs)
        $display("change %0.3f %0d %0d %0d", $realtime, outputs[11], outputs[10], outputs[9:0]);

    initial begin
        $display("period %0.3f", PERIOD);

        // reset for two periods with the clock running
        inputs = 4'b0000;
        cycle_with(0);
        cycle_with(0);
        inputs[3] = 1'b1;

        // two edges through the reset synchronizer, slot 10, then each stream from slot 0
        cycle_with(0);
        cycle_with(0);
        cycle_with(0);

        // the last conversion runs on through its VALID pulse
        play_streams(11, conversions);
        $display("end %0d %0.3f", conversions, $realtime);
        $finish;
    end
endmodule
