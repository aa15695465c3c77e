`timescale 1ns / 1ps

module sense_chop_tb;

    real  duty = 0.5;
    logic chop = 1'b0;
    logic half = 1'b0;
    real  vdiff_mv;

    duty_sense_model sense (.duty(duty), .chop(chop), .half(half), .vdiff_mv(vdiff_mv));

    task automatic settle(input real new_duty, input logic new_chop, input logic new_half);
        duty = new_duty;
        chop = new_chop;
        half = new_half;
        #500;
        $display("settled %0d %0d %.3f %.6f", chop, half, duty, vdiff_mv);
    endtask

    initial begin
        settle(0.50, 1'b0, 1'b1);
        settle(0.50, 1'b1, 1'b1);
        settle(0.51, 1'b0, 1'b0);
        settle(0.51, 1'b1, 1'b0);
        settle(0.51, 1'b1, 1'b1);
        settle(0.49, 1'b0, 1'b1);
        $finish(0);
    end

endmodule
