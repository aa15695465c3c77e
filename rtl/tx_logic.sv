// Transmitter logic top: serializer, PRBS, registers, sequencer and DCC loop.
`timescale 1ns / 1ps

module tx_logic (
    input  logic       clk200,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       word_load,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       cmp_q,
    output logic [3:0] d,
    output logic [5:0] dcc_code,
    output logic       chop,
    output logic       half,
    output logic       drv_en,
    output logic [9:0] post_en,
    output logic [2:0] c2,
    output logic       ready
);

    logic [1:0] reset_pipe;
    logic       rst_sync_n;
    logic       restart;
    logic       prbs_on;
    logic       prbs31;
    logic       dcc_manual;
    logic [3:0] ffe;
    logic [5:0] manual_code;
    logic [3:0] timeout_log2;
    logic [7:0] settle;
    logic [3:0] status;
    logic       train;
    logic       loop_locked;
    logic       loop_timed_out;
    logic [3:0] word_d;
    logic [3:0] prbs_d;

    // RESET SYNCHRONISER
    // Asserted at once, released on the second clk200 edge.
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_sync_n = reset_pipe[1];

    // DATA PATH
    ser84 ser (
        .clk200    (clk200),
        .rst_n     (rst_sync_n),
        .word      (word),
        .word_load (word_load),
        .d         (word_d)
    );

    prbs pattern (
        .clk200 (clk200),
        .rst_n  (rst_sync_n),
        .en     (prbs_on),
        .mode   (prbs31),
        .d      (prbs_d)
    );

    // ser42 takes d straight from flops
    always_ff @(posedge clk200 or negedge rst_sync_n) begin
        if (!rst_sync_n)
            d <= '0;
        else
            d <= prbs_on ? prbs_d : word_d;
    end

    // CONTROL
    regs registers (
        .clk200       (clk200),
        .rst_n        (rst_sync_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .status       (status),
        .dcc_code     (dcc_code),
        .restart      (restart),
        .prbs_on      (prbs_on),
        .prbs31       (prbs31),
        .dcc_manual   (dcc_manual),
        .ffe          (ffe),
        .c2           (c2),
        .manual_code  (manual_code),
        .timeout_log2 (timeout_log2),
        .settle       (settle)
    );

    sequencer control (
        .clk200         (clk200),
        .rst_n          (rst_sync_n),
        .restart        (restart),
        .dcc_manual     (dcc_manual),
        .loop_locked    (loop_locked),
        .loop_timed_out (loop_timed_out),
        .train          (train),
        .drv_en         (drv_en),
        .ready          (ready),
        .status         (status)
    );

    dcc_loop dcc (
        .clk200       (clk200),
        .rst_n        (rst_sync_n),
        .train        (train),
        .manual       (dcc_manual),
        .manual_code  (manual_code),
        .settle       (settle),
        .timeout_log2 (timeout_log2),
        .cmp_q        (cmp_q),
        .code         (dcc_code),
        .chop         (chop),
        .half         (half),
        .locked       (loop_locked),
        .timed_out    (loop_timed_out)
    );

    // POST TAP ENABLES
    // FFE code k enables post_en[k-1:0]
    always_ff @(posedge clk200 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            post_en <= '0;
        end else begin
            for (int slice = 0; slice < 10; slice++)
                post_en[slice] <= ffe > 4'(slice);
        end
    end

endmodule
