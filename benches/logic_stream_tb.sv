`timescale 1ns / 1ps

module logic_stream_tb;

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [7:0] CTRL_RESTART = 8'h01;
    localparam logic [7:0] CTRL_PRBS_ON = 8'h02;
    localparam logic [7:0] CTRL_PRBS31  = 8'h04;
    localparam logic [7:0] CTRL_MANUAL  = 8'h08;

    logic       clk200 = 1'b0;
    logic       rst_n  = 1'b1;
    logic [7:0] word   = 8'h55;
    logic [3:0] addr   = '0;
    logic [7:0] wdata  = '0;
    logic       we     = 1'b0;
    logic       cmp_q  = 1'b0;
    logic       word_load;
    logic [7:0] rdata;
    logic [3:0] d;
    logic [5:0] dcc_code;
    logic       chop;
    logic       half;
    logic       drv_en;
    logic [9:0] post_en;
    logic [2:0] c2;
    logic       ready;

    int         prbs_nibbles;
    int         pattern_nibbles;
    int         zero_nibbles;
    logic [7:0] ctrl_prbs;
    string      path;
    int         file;
    int         edge_count = 0;
    int         prbs_edge;        // the edge that samples the write of CTRL.prbs_on
    int         first_pattern;    // the first edge after which d carries the word port
    int         last_edge;

    tx_logic dut (
        .clk200    (clk200),
        .rst_n     (rst_n),
        .word      (word),
        .word_load (word_load),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .cmp_q     (cmp_q),
        .d         (d),
        .dcc_code  (dcc_code),
        .chop      (chop),
        .half      (half),
        .drv_en    (drv_en),
        .post_en   (post_en),
        .c2        (c2),
        .ready     (ready)
    );

    always #2.5 clk200 = ~clk200;

    always @(posedge clk200) edge_count++;

    // Nibble that d must carry after edge n once the word port drives it
    function automatic logic [3:0] planned(input int n);
        if (n < first_pattern + pattern_nibbles)
            return 4'b0101;
        else
            return 4'b0000;
    endfunction

    // WORD PORT
    // A word set after edge n is sampled on edge n + 1, and its nibbles
    // reach d after edges n + 2 and n + 3.
    always @(negedge clk200)
        if (word_load === 1'b1)
            word <= {planned(edge_count + 3), planned(edge_count + 2)};

    task automatic write_nibble(input logic [3:0] nibble);
        if ($isunknown(nibble))
            $fatal(1, "unknown nibble %b at %0t", nibble, $time);
        $fdisplay(file, "%b %b %b %b", nibble[0], nibble[1], nibble[2], nibble[3]);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk200);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk200);
        we = 1'b0;
    endtask

    initial begin
        // ARGUMENTS
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "missing +out=PATH");
        if (!$value$plusargs("prbs=%d", prbs_nibbles) || prbs_nibbles < 0)
            $fatal(1, "missing or negative +prbs=N");
        if (!$value$plusargs("pattern=%d", pattern_nibbles) || pattern_nibbles < 0)
            $fatal(1, "missing or negative +pattern=M");
        if (!$value$plusargs("zeros=%d", zero_nibbles))
            zero_nibbles = 4;
        ctrl_prbs = CTRL_MANUAL | CTRL_PRBS_ON;
        if ($test$plusargs("prbs31"))
            ctrl_prbs |= CTRL_PRBS31;

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        first_pattern = 1 << 30;

        // RESET
        // The first check comes before any clock edge, so only the
        // asynchronous path can have cleared d.
        #1 rst_n = 1'b0;
        #1;
        if ($isunknown(d) || d != 4'b0000)
            $fatal(1, "d is %b in reset before the first clock edge", d);
        repeat (2) @(negedge clk200);
        rst_n = 1'b1;
        repeat (3) @(negedge clk200);

        // MANUAL DCC
        // Training starts by itself after reset, and a restart with
        // dcc_manual set skips it.
        write_register(ADDR_CTRL, CTRL_MANUAL | CTRL_RESTART);

        // SCHEDULE
        // CTRL.prbs_on written on edge W gives PRBS nibbles on d after edges
        // W + 2 to W + 1 + N, and clearing it on edge W + 1 + N hands d back
        // to the word port on the next edge.
        @(negedge clk200);
        prbs_edge     = edge_count + 1;
        first_pattern = prbs_edge + 2 + prbs_nibbles;
        last_edge     = first_pattern + pattern_nibbles + zero_nibbles - 1;

        while (edge_count < last_edge) begin
            if (edge_count == prbs_edge - 1 || edge_count == prbs_edge + prbs_nibbles) begin
                addr  = ADDR_CTRL;
                wdata = edge_count < prbs_edge ? ctrl_prbs : CTRL_MANUAL;
                we    = 1'b1;
            end else begin
                we = 1'b0;
            end
            if (edge_count >= prbs_edge + 2)
                write_nibble(d);
            @(negedge clk200);
        end
        if (last_edge >= prbs_edge + 2)
            write_nibble(d);

        $fclose(file);
        $finish;
    end

endmodule
