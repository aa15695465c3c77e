// Duty-cycle correction loop: four chopped trip searches and the trim.
`timescale 1ns / 1ps

module dcc_loop (
    input  logic       clk200,
    input  logic       rst_n,
    input  logic       train,          // held high by the sequencer while training
    input  logic       manual,
    input  logic [5:0] manual_code,
    input  logic [7:0] settle,         // clk100 cycles, at least 1
    input  logic [3:0] timeout_log2,   // 7 to 12
    input  logic       cmp_q,          // asynchronous
    output logic [5:0] code,
    output logic       chop,
    output logic       half,
    output logic       locked,
    output logic       timed_out
);

    typedef enum logic [2:0] {
        IDLE,
        RETURN,
        SEARCH,
        FINISH,
        LOCKED,
        FAILED
    } phase_t;

    localparam logic [5:0] START_CODE = 6'd32;
    localparam logic [5:0] CODE_MAX   = 6'd63;

    phase_t      phase;
    logic        cmp_meta;
    logic        q;
    logic        dec;
    logic [1:0]  search;           // {half, chop}, counting up through the four searches
    logic        first;            // no decision yet in this search
    logic        down;             // direction of the last step
    logic [9:0]  wait_count;
    logic [9:0]  wait_cycles;
    logic        wait_done;
    logic [12:0] decisions;
    logic [12:0] decision_limit;
    logic        limit_reached;
    logic        decide;
    logic        changed;
    logic        at_end;
    logic [5:0]  trip;
    logic [7:0]  trip_sum;
    logic [7:0]  sum_next;
    logic [5:0]  trim;
    logic [5:0]  rest_code;        // held while idle: the trim, or where a time-out stopped
    logic [5:0]  idle_target;

    function automatic logic [5:0] toward(input logic [5:0] from, input logic [5:0] to);
        if (from < to)
            return from + 6'd1;
        else if (from > to)
            return from - 6'd1;
        else
            return from;
    endfunction

    // COMPARATOR SYNCHRONISER
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            q        <= 1'b0;
        end else begin
            cmp_meta <= cmp_q;
            q        <= cmp_meta;
        end
    end

    // DECISION
    // A decision comes 2*SETTLE + 4 edges after a change. The synchroniser
    // and the clk100 phase take up to four edges, so the comparator's own
    // sample still falls at least 2*SETTLE clk200 cycles after the change.
    assign wait_cycles    = {1'b0, settle, 1'b0} + 10'd3;
    assign wait_done      = wait_count >= wait_cycles;
    assign decision_limit = 13'd1 << timeout_log2;
    assign limit_reached  = decisions >= decision_limit;
    assign decide         = phase == SEARCH && wait_done && !limit_reached;  // a decision on this edge
    assign dec            = q ^ chop;

    // A trip is the lower code of the pair where the decision changed.
    assign changed  = !first && dec != down;
    assign at_end   = dec ? code == '0 : code == CODE_MAX;
    assign trip     = down ? code : code - 6'd1;
    assign sum_next = trip_sum + {2'd0, trip};

    assign idle_target = manual ? manual_code : rest_code;
    assign search      = {half, chop};

    // LOOP
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= IDLE;
            code       <= START_CODE;
            chop       <= 1'b0;
            half       <= 1'b0;
            first      <= 1'b1;
            down       <= 1'b0;
            wait_count <= '0;
            decisions  <= '0;
            trip_sum   <= '0;
            trim       <= START_CODE;
            rest_code  <= START_CODE;
        end else if (!train) begin
            phase <= IDLE;
            code  <= toward(code, idle_target);
            chop  <= 1'b0;
            half  <= 1'b0;
        end else begin
            case (phase)
                IDLE:
                    phase <= RETURN;

                // Codes move one step a cycle, never by a jump, because every
                // step moves the edges of the logic's own clock.
                RETURN:
                    if (code != START_CODE) begin
                        code <= toward(code, START_CODE);
                    end else begin
                        phase      <= SEARCH;
                        first      <= 1'b1;
                        wait_count <= '0;
                        decisions  <= '0;
                        trip_sum   <= '0;
                    end

                SEARCH:
                    if (!wait_done) begin
                        wait_count <= wait_count + 10'd1;
                    end else if (!decide) begin
                        phase     <= FAILED;
                        rest_code <= code;
                    end else begin
                        decisions <= decisions + 13'd1;

                        if (changed && search == 2'd3) begin
                            phase <= FINISH;
                            chop  <= 1'b0;
                            half  <= 1'b0;
                            trim  <= 6'((sum_next + 8'd5) >> 2);  // at most 63, as no trip exceeds 62
                        end else if (changed) begin
                            trip_sum     <= sum_next;
                            {half, chop} <= search + 2'd1;
                            code         <= trip;
                            first        <= 1'b1;
                            wait_count   <= '0;
                        end else if (at_end) begin
                            phase     <= FAILED;
                            rest_code <= code;
                        end else begin
                            code       <= dec ? code - 6'd1 : code + 6'd1;
                            down       <= dec;
                            first      <= 1'b0;
                            wait_count <= '0;
                        end
                    end

                FINISH:
                    if (code != trim) begin
                        code <= toward(code, trim);
                    end else begin
                        phase     <= LOCKED;
                        rest_code <= trim;
                    end

                default: ;
            endcase
        end
    end

    assign locked    = phase == LOCKED;
    assign timed_out = phase == FAILED;

endmodule
