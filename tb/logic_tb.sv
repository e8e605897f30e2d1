// Plays decision streams through badc_logic and logs every output change for benches/logic_tb.py
`timescale 1ns/1ps
module logic_tb;
    localparam realtime PERIOD = 909;
    localparam realtime P1_WIDTH = 450;

    logic [3:0] inputs;
    logic [11:0] outputs;
    integer file, status, conversion, k, previous;
    integer decisions [0:10];
    string path;

    badc_logic dut (.inputs(inputs), .outputs(outputs));

    // One period: p2 low through p1, decision moved mid-way, then p2 rising takes it
    task automatic cycle_with(input integer d);
        inputs[0] = 1'b0;
        #(P1_WIDTH / 2);
        inputs[1] = (d > 0);
        inputs[2] = (d < 0);
        #(P1_WIDTH / 2);
        inputs[0] = 1'b1;
        #(PERIOD - P1_WIDTH);
    endtask

    always @(outputs)
        $display("change %0.3f %0d %0d %0d", $realtime, outputs[11], outputs[10], outputs[9:0]);

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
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
        conversion = 0;
        previous = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d\n", decisions[0], decisions[1],
                             decisions[2], decisions[3], decisions[4], decisions[5], decisions[6],
                             decisions[7], decisions[8], decisions[9], decisions[10]);
            if (status != 11) $fatal(1, "garbled vector line after conversion %0d", conversion);

            // D11 of the previous stream goes in at slot 0
            cycle_with(previous);
            $display("start %0d %0.3f", conversion, $realtime + P1_WIDTH);
            for (k = 0; k < 10; k = k + 1) cycle_with(decisions[k]);
            previous = decisions[10];
            conversion = conversion + 1;
        end

        // flush the last conversion through its VALID pulse
        cycle_with(previous);
        for (k = 0; k < 11; k = k + 1) cycle_with(0);
        $display("end %0d %0.3f", conversion, $realtime);
        $finish;
    end
endmodule
