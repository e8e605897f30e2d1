// Plays decision streams from a file through the logic and prints each flagged code
`timescale 1ns/1ps
module logic_vectors_tb;
    logic [3:0] inputs;
    logic [11:0] outputs;
    integer file, status, conversion, k, previous, unstable;
    integer decisions [0:10];
    realtime last_change, valid_rise;
    string path;

    badc_logic dut (.inputs(inputs), .outputs(outputs));

    // one clock period: p1, then p2, whose rising edge takes the decision held since the last p2
    task automatic cycle_with(input integer d);
        inputs[0] = 1'b0; #100;
        inputs[1] = (d > 0); inputs[2] = (d < 0); #350;
        inputs[0] = 1'b1; #459;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        unstable = 0;
        last_change = 0;
        inputs = 4'b0000; #1818;
        inputs[3] = 1'b1;
        // two edges through the reset synchronizer, then slot 10
        cycle_with(0);
        cycle_with(0);
        cycle_with(0);
        conversion = 0;
        previous = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d\n", decisions[0], decisions[1], decisions[2],
                             decisions[3], decisions[4], decisions[5], decisions[6], decisions[7], decisions[8],
                             decisions[9], decisions[10]);
            if (status != 11) $fatal(1, "garbled vector line after conversion %0d", conversion);
            // D1 is taken at slot 1, D11 at slot 0 of the next conversion
            cycle_with(previous);
            for (k = 0; k < 10; k = k + 1) cycle_with(decisions[k]);
            previous = decisions[10];
            conversion = conversion + 1;
        end
        cycle_with(previous);
        for (k = 0; k < 8; k = k + 1) cycle_with(0);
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
