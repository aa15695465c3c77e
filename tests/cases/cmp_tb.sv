`timescale 1ns / 1ps

module cmp_tb;

    logic clk = 1'b0;
    real  vdiff_mv = 0.0;
    logic q_plain;
    logic q_positive;
    logic q_negative;
    real  levels_mv[0:3] = '{-3.0, -1.0, 1.0, 3.0};

    strongarm_model plain (.clk(clk), .vdiff_mv(vdiff_mv), .q(q_plain));
    strongarm_model #(.VOS_MV(2.0)) positive (.clk(clk), .vdiff_mv(vdiff_mv), .q(q_positive));
    strongarm_model #(.VOS_MV(-2.0)) negative (.clk(clk), .vdiff_mv(vdiff_mv), .q(q_negative));

    always #5 clk = ~clk;

    // Each level is set just after a rising edge, read before the next edge,
    // and read again after it.
    initial begin
        #1;
        $display("start %b %b %b", q_plain, q_positive, q_negative);
        foreach (levels_mv[i]) begin
            @(posedge clk);
            #1;
            vdiff_mv = levels_mv[i];
            #7;
            $display("before %.1f %b %b %b", vdiff_mv, q_plain, q_positive, q_negative);
            @(posedge clk);
            #1;
            $display("after %.1f %b %b %b", vdiff_mv, q_plain, q_positive, q_negative);
        end
        $finish(0);
    end

endmodule
