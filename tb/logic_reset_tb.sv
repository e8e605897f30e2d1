// Reset of badc_logic with unknown decisions, sampled around every p2 rising edge
`timescale 1ns/1ps
module logic_reset_tb;
    localparam realtime PERIOD = 909;
    localparam realtime P1_WIDTH = 450;

    logic clk, rst_n, dp, dn;
    logic [11:0] outputs;
    integer seed, k;

    badc_logic dut (.inputs({rst_n, dn, dp, clk}), .outputs(outputs));

    // p2 from clkgen runs through reset, with the outputs sampled 5 ns either side of each edge
    initial begin
        clk = 1'b0;
        forever begin
            #(P1_WIDTH - 5);
            $display("sample %0.3f %b", $realtime, outputs);
            #5 clk = 1'b1;
            #5 $display("sample %0.3f %b", $realtime, outputs);
            #(PERIOD - P1_WIDTH - 5) clk = 1'b0;
        end
    end

    // Decisions are unknown while reset is held, as the comparators' latches are at power-up
    task automatic hold_reset(input integer periods);
        rst_n = 1'b0;
        dp = 1'bx;
        dn = 1'bx;
        #(periods * PERIOD);
    endtask

    task automatic run(input integer periods);
        rst_n = 1'b1;
        for (k = 0; k < periods; k = k + 1) begin
            dp = $random(seed);
            dn = $random(seed);
            #PERIOD;
        end
    endtask

    initial begin
        seed = 7;

        // Power-up, then a second reset while a VALID pulse is high. Both are
        // released in mid-p1, away from any p2 edge.
        #(PERIOD / 4);
        hold_reset(3);
        run(28);
        hold_reset(2);
        run(30);

        // releases half a nanosecond before and after a p2 rising edge
        @(posedge clk);
        hold_reset(2);
        #(PERIOD - 0.5);
        run(30);
        @(posedge clk);
        hold_reset(2);
        #0.5;
        run(30);

        $display("end %0.3f", $realtime);
        $finish;
    end
endmodule
