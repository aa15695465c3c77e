// Clock path after the sensor point: even minus odd UI at the modulator.
`timescale 1ns / 1ps

module clock_path_model #(
    parameter real PERIOD_PS = 2500.0,
    parameter real SKEW_PS   = 0.0
) (
    input  real duty,
    output real even_odd_ps
);

    import block_params::*;

    real period_ps = PERIOD_PS;
    real skew_ps   = SKEW_PS;

    // PARAMETERS
    // Without a file the period follows +ui_ps, so a bench at another rate
    // needs no parameter of its own.
    initial begin : load
        bit    given;
        string path;
        real   ui_ps;

        if ($value$plusargs("ui_ps=%f", ui_ps)) begin
            if (ui_ps <= 0.0)
                $fatal(1, "+ui_ps=%g is not a positive interval", ui_ps);
            period_ps = 2.0 * ui_ps;
        end

        file_given(given, path);
        if (given) begin
            read_real(path, "period_ps", period_ps);
            read_real(path, "skew_ps", skew_ps);
            if (period_ps <= 0.0)
                $fatal(1, "period_ps %g is not positive", period_ps);
        end
    end

    // The clock's high phase sets the even UI and its low phase the odd UI.
    assign even_odd_ps = (2.0 * duty - 1.0) * period_ps + skew_ps;

endmodule
