// 8:4 serializer from the 100 MHz word to four bits a clk200 cycle.
`timescale 1ns / 1ps

module ser84 (
    input  logic       clk200,
    input  logic       rst_n,
    input  logic [7:0] word,
    output logic       word_load,
    output logic [3:0] d
);

    logic [3:0] high_nibble;

    // LOAD PHASE
    // The phase is counted from the reset release, not taken from clk100,
    // because a clk100 edge lies within a quarter of a nanosecond of clk200's.
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n)
            word_load <= 1'b1;
        else
            word_load <= !word_load;
    end

    // LOW NIBBLE FIRST
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            d           <= '0;
            high_nibble <= '0;
        end else if (word_load) begin
            d           <= word[3:0];
            high_nibble <= word[7:4];
        end else begin
            d <= high_nibble;
        end
    end

endmodule
