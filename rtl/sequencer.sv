// Bring-up sequencer: training, bias wait and the driver enable.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk200,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       dcc_manual,
    input  logic       loop_locked,
    input  logic       loop_timed_out,
    output logic       train,
    output logic       drv_en,
    output logic       ready,
    output logic [3:0] status      // training, dcc_timeout, dcc_locked, ready from bit 3 down
);

    typedef enum logic [2:0] {
        RESET,
        TRAIN,
        BIAS_WAIT,
        READY,
        FAULT
    } state_t;

    // vbn_drv needs about 300 ns at the slow corner
    localparam logic [6:0] BIAS_LAST = 7'd127;  // 128 cycles, 640 ns

    state_t     state;
    state_t     state_next;
    logic [6:0] bias_count;
    logic       dcc_locked;
    logic       dcc_timeout;

    // NEXT STATE
    always_comb begin
        state_next = state;
        case (state)
            RESET:
                if (dcc_manual)
                    state_next = BIAS_WAIT;
                else
                    state_next = TRAIN;
            TRAIN:
                if (loop_timed_out)
                    state_next = FAULT;
                else if (loop_locked)
                    state_next = BIAS_WAIT;
            BIAS_WAIT:
                if (bias_count == BIAS_LAST)
                    state_next = READY;
            default: ;
        endcase

        // A restart leaves every state through RESET, so drv_en and ready
        // fall before the loop moves the code.
        if (restart)
            state_next = RESET;
    end

    // STATE AND OUTPUTS
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            state      <= RESET;
            bias_count <= '0;
            train      <= 1'b0;
            drv_en     <= 1'b0;
            ready      <= 1'b0;
        end else begin
            state      <= state_next;
            bias_count <= state == BIAS_WAIT ? bias_count + 7'd1 : '0;
            train      <= state_next == TRAIN;
            drv_en     <= state_next == BIAS_WAIT || state_next == READY;
            ready      <= state_next == READY;
        end
    end

    // STICKY FLAGS
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            dcc_locked  <= 1'b0;
            dcc_timeout <= 1'b0;
        end else if (restart) begin
            dcc_locked  <= 1'b0;
            dcc_timeout <= 1'b0;
        end else if (state == TRAIN) begin
            dcc_locked  <= dcc_locked || loop_locked;
            dcc_timeout <= dcc_timeout || loop_timed_out;
        end
    end

    assign status = {train, dcc_timeout, dcc_locked, ready};

endmodule
