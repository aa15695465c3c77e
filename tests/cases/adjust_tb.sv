`timescale 1ns / 1ps

module adjust_tb;

    logic [5:0] code = 6'd32;
    real        duty_in = 0.5;
    real        duty_out;

    dcc_adjust_model adjust (.code(code), .duty_in(duty_in), .duty_out(duty_out));

    initial begin
        if (!$value$plusargs("duty_in=%f", duty_in))
            $fatal(1, "missing +duty_in=REAL");

        // Nothing has changed yet, so the output must come from the start-up evaluation
        #0.5;
        $display("start %.6f", duty_out);

        for (int c = 0; c < 64; c++) begin
            code = c;
            #1;
            $display("duty %0d %.6f", c, duty_out);
        end
        $finish(0);
    end

endmodule
