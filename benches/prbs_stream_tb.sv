`timescale 1ns / 1ps

module prbs_stream_tb;

    logic       clk200 = 1'b0;
    logic       rst_n;
    logic       en     = 1'b0;
    logic       mode   = 1'b0;
    logic [3:0] d;

    int    prbs_nibbles;
    int    pattern_nibbles;
    int    zero_nibbles;
    string path;
    int    file;

    prbs dut (.clk200(clk200), .rst_n(rst_n), .en(en), .mode(mode), .d(d));

    always #2.5 clk200 = ~clk200;

    task automatic write_nibble(input logic [3:0] nibble);
        if ($isunknown(nibble))
            $fatal(1, "unknown nibble %b at %0t", nibble, $time);
        $fdisplay(file, "%b %b %b %b", nibble[0], nibble[1], nibble[2], nibble[3]);
    endtask

    initial begin
        rst_n = 1'b0;

        // ARGUMENTS
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "missing +out=PATH");
        if (!$value$plusargs("prbs=%d", prbs_nibbles) || prbs_nibbles < 0)
            $fatal(1, "missing or negative +prbs=N");
        if (!$value$plusargs("pattern=%d", pattern_nibbles) || pattern_nibbles < 0)
            $fatal(1, "missing or negative +pattern=M");
        if (!$value$plusargs("zeros=%d", zero_nibbles))
            zero_nibbles = 4;
        if ($test$plusargs("prbs31"))
            mode = 1'b1;

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // RESET
        // The first check comes before any clock edge, so only the
        // asynchronous path can have cleared d.
        #1;
        if ($isunknown(d) || d != 4'b0000)
            $fatal(1, "d is %b in reset before the first clock edge", d);
        repeat (2) @(negedge clk200);
        rst_n = 1'b1;
        @(negedge clk200);
        en = 1'b1;

        // PRBS
        repeat (prbs_nibbles) begin
            @(negedge clk200);
            write_nibble(d);
        end

        // 1010 SEGMENT AND TAIL
        repeat (pattern_nibbles) write_nibble(4'b0101);
        repeat (zero_nibbles) write_nibble(4'b0000);

        $fclose(file);
        $finish;
    end

endmodule
