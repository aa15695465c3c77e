`timescale 1ns / 1ps

module adjust_tb;

    logic [5:0] code = 6'd32;
    logic       drv_en = 1'b0;
    real        duty_in = 0.5;
    real        duty_out;
    real        mean_mv;
    int         high_from = 0;
    int         high_to = -1;

    dcc_adjust_model adjust (.code(code), .drv_en(drv_en), .duty_in(duty_in), .duty_out(duty_out),
                             .mean_mv(mean_mv));

    initial begin
        if (!$value$plusargs("duty_in=%f", duty_in))
            $fatal(1, "missing +duty_in=REAL");
        void'($value$plusargs("high_from=%d", high_from));
        void'($value$plusargs("high_to=%d", high_to));

        // Nothing has changed yet, so the output must come from the start-up evaluation
        #0.5;
        $display("start %.6f", duty_out);

        for (int c = 0; c < 64; c++) begin
            code = c;
            #1;
            $display("duty %0d %.6f", c, duty_out);
            $display("mean %0d %.6f", c, mean_mv);
        end

        // drv_en high over the codes asked for
        drv_en = 1'b1;
        for (int c = high_from; c <= high_to; c++) begin
            code = c;
            #1;
            $display("high %0d %.6f", c, duty_out);
            $display("high_mean %0d %.6f", c, mean_mv);
        end
        $finish(0);
    end

endmodule
