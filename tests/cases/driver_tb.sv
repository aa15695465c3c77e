`timescale 1ns / 1ps

module driver_tb;

    logic       clk200 = 1'b0;
    logic [3:0] d = '0;
    logic [9:0] post_en = '0;
    logic       measure = 1'b0;
    logic       line;
    real        eye_height_v;

    logic [6:0] state = '1;             // PRBS7, newest bit in state[0]
    real        ui_ns = 1.25;
    int         first_code = 0;
    int         last_code = 10;
    int         line_bits = 0;
    int         line_errors = 0;

    driver_model driver (
        .clk200       (clk200),
        .d            (d),
        .post_en      (post_en),
        .measure      (measure),
        .line         (line),
        .eye_height_v (eye_height_v)
    );

    initial forever begin
        #(2.0 * ui_ns);
        clk200 = ~clk200;
    end

    // PATTERN
    task automatic next_nibble();
        logic bit_value;
        for (int j = 0; j < 4; j++) begin
            bit_value = state[5] ^ state[6];
            state = {state[5:0], bit_value};
            d[j] = bit_value;
        end
    endtask

    // LINE CHECK
    // Every bit is read in the middle of its UI.
    always @(posedge clk200) begin : check
        logic [3:0] sent;
        sent = d;
        #(ui_ns / 2.0);
        for (int j = 0; j < 4; j++) begin
            if (j > 0)
                #(ui_ns);
            line_bits++;
            if (line !== sent[j])
                line_errors++;
        end
    end

    // SWEEP
    initial begin
        real ui_ps;
        if ($value$plusargs("ui_ps=%f", ui_ps))
            ui_ns = ui_ps / 1000.0;
        void'($value$plusargs("ffe_first=%d", first_code));
        void'($value$plusargs("ffe_last=%d", last_code));

        for (int code = first_code; code <= last_code; code++) begin
            post_en = (10'd1 << code) - 10'd1;
            repeat (8) begin
                @(negedge clk200);
                next_nibble();
            end
            measure = 1'b1;
            repeat (32) begin
                @(negedge clk200);
                next_nibble();
            end
            measure = 1'b0;
            repeat (4) begin
                @(negedge clk200);
                next_nibble();
            end
            $display("eye %0d %.6f", code, eye_height_v);
        end
        $display("line %0d %0d", line_bits, line_errors);
        $finish(0);
    end

endmodule
