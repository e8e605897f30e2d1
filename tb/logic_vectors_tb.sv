// Plays decision streams from a file through the logic and prints each VALID code
`timescale 1ns/1ps
module logic_vectors_tb;
    logic [3:0] inputs;
    logic [11:0] outputs;
    integer file, status, conversion, k, previous;
    integer decisions [0:10];
    string path;

    badc_logic dut (.inputs(inputs), .outputs(outputs));

    task automatic cycle_with(input integer d);
        // decision settles during p2, before CLK falling
        inputs[0] = 1'b1; #400;
        inputs[1] = (d > 0); inputs[2] = (d < 0); #54;
        inputs[0] = 1'b0; #455;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        inputs = 4'b0000; #1000;
        inputs[3] = 1'b1;
        cycle_with(0);
        conversion = 0;
        previous = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d\n", decisions[0], decisions[1], decisions[2],
                             decisions[3], decisions[4], decisions[5], decisions[6], decisions[7], decisions[8],
                             decisions[9], decisions[10]);
            if (status != 11) $fatal(1, "garbled vector line after conversion %0d", conversion);
            // D1 is captured in cycle 1, D11 in cycle 0 of the next conversion
            cycle_with(previous);
            for (k = 0; k < 10; k = k + 1) cycle_with(decisions[k]);
            previous = decisions[10];
            conversion = conversion + 1;
        end
        cycle_with(previous);
        inputs[0] = 1'b1;
        #10;
        $finish;
    end

    // code and VALID change at the CLK rising edge after D11 is captured
    always @(posedge inputs[0]) begin
        #1;
        if (dut.cycle == 4'd0 && outputs[11]) $display("code = %0d", outputs[9:0]);
    end
endmodule
