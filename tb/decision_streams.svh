// Decision stream player for testbenches that drive badc_logic through `inputs`
localparam realtime PERIOD = 909;
localparam realtime P1_WIDTH = 450;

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

// Plays each line of the +vectors= file (D1 to D11) as one conversion from slot 0, then D11
// of the last one and `tail` quiet periods. Call it from slot 10, after reset.
task play_streams(input integer tail, output integer conversions);
    string path;
    integer file, status, k, previous;
    integer decisions [0:10];

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    conversions = 0;
    previous = 0;
    while (!$feof(file)) begin
        status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d\n", decisions[0], decisions[1],
                         decisions[2], decisions[3], decisions[4], decisions[5], decisions[6],
                         decisions[7], decisions[8], decisions[9], decisions[10]);
        if (status != 11) $fatal(1, "garbled vector line after conversion %0d", conversions);

        // D11 of the previous stream goes in at slot 0
        cycle_with(previous);
        $display("start %0d %0.3f", conversions, $realtime + P1_WIDTH);
        for (k = 0; k < 10; k = k + 1) cycle_with(decisions[k]);
        previous = decisions[10];
        conversions = conversions + 1;
    end
    $fclose(file);

    cycle_with(previous);
    for (k = 0; k < tail; k = k + 1) cycle_with(0);
endtask
