`timescale 1ns / 1ps

module sense_step_tb;

    real  mean_mv = 0.0;
    logic chop = 1'b0;
    logic half = 1'b0;
    real  vdiff_mv;
    real  after_ns[0:5] = '{2.0, 5.0, 10.0, 20.0, 40.0, 80.0};

    duty_sense_model sense (.mean_mv(mean_mv), .chop(chop), .half(half), .vdiff_mv(vdiff_mv));

    // The step falls between two sensor steps and is taken at 100.1 ns. Each
    // reading is taken midway between steps, at 100.1 ns + T + 0.05 ns.
    initial begin
        #100.05;
        mean_mv = 10.0;
        #0.1;
        foreach (after_ns[i]) begin
            #(after_ns[i] - (i > 0 ? after_ns[i - 1] : 0.0));
            $display("step %.1f %.9f", after_ns[i], vdiff_mv);
        end
        $finish(0);
    end

endmodule
