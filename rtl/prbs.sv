// PRBS7 and PRBS31 pattern generator, four bits a clk200 cycle.
`timescale 1ns / 1ps

module prbs (
    input  logic       clk200,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       en,
    input  logic       mode,    // 0: PRBS7, 1: PRBS31
    output logic [3:0] d        // d[0] leaves first
);

    // The reset is asynchronous because clk200 stops while clkdiv is in
    // reset, and a synchronous reset would not be taken then.

    localparam logic [30:0] SEED = '1;

    logic [30:0] history;       // history[0] is the newest bit
    logic [30:0] history_next;
    logic [3:0]  bits_next;
    logic        locked;

    // NEXT FOUR BITS
    // PRBS7 follows b[n] = b[n-6] ^ b[n-7], PRBS31 b[n] = b[n-28] ^ b[n-31].
    function automatic logic [34:0] advance(input logic [30:0] state, input logic long);
        logic [3:0] bits;
        for (int k = 0; k < 4; k++) begin
            bits[k] = long ? state[27] ^ state[30] : state[5] ^ state[6];
            state   = {state[29:0], bits[k]};
        end
        return {state, bits};
    endfunction

    assign {history_next, bits_next} = advance(history, mode);

    // LOCK-UP GUARD
    // A change from PRBS31 to PRBS7 can leave seven zeros in the PRBS7
    // stages and stop the sequence. The seed is reloaded in that case.
    assign locked = !mode && history[6:0] == '0;

    // REGISTERS
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            history <= SEED;
            d       <= '0;
        end else if (!en) begin
            d <= '0;
        end else if (locked) begin
            history <= SEED;
            d       <= '0;
        end else begin
            history <= history_next;
            d       <= bits_next;
        end
    end

endmodule
