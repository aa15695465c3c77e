`timescale 1ns / 1ps

module sense_chop_tb;

    real  mean_mv = 0.0;
    logic chop = 1'b0;
    logic half = 1'b0;
    real  vdiff_mv;

    duty_sense_model sense (.mean_mv(mean_mv), .chop(chop), .half(half), .vdiff_mv(vdiff_mv));

    task automatic settle(input real new_mean_mv, input logic new_chop, input logic new_half);
        mean_mv = new_mean_mv;
        chop = new_chop;
        half = new_half;
        #500;
        $display("settled %0d %0d %.3f %.6f", chop, half, mean_mv, vdiff_mv);
    endtask

    initial begin
        settle(0.0, 1'b0, 1'b1);
        settle(0.0, 1'b1, 1'b1);
        settle(10.0, 1'b0, 1'b0);
        settle(10.0, 1'b1, 1'b0);
        settle(10.0, 1'b1, 1'b1);
        settle(-10.0, 1'b0, 1'b1);
        $finish(0);
    end

endmodule
