`timescale 1ns / 1ps

module path_tb;

    real duty = 0.5;
    real even_odd_ps;
    real duties[0:2] = '{0.48, 0.50, 0.52};

    clock_path_model clock_path (.duty(duty), .even_odd_ps(even_odd_ps));

    initial begin
        foreach (duties[i]) begin
            duty = duties[i];
            #1;
            $display("even_odd %.2f %.6f", duty, even_odd_ps);
        end
        $finish(0);
    end

endmodule
