// Duty adjuster: duty of the mux clock for each trim code.
`timescale 1ns / 1ps

module dcc_adjust_model #(
    parameter real STEP = 0.0038        // default table, duty per code
) (
    input  logic [5:0] code,
    input  real        duty_in,
    output real        duty_out
);

    import block_params::*;

    real duty_table [0:63];
    bit  from_file = 0;
    bit  loaded    = 0;

    // PARAMETERS
    initial begin : load
        bit    given;
        string path;
        real   values[];

        file_given(given, path);
        if (given) begin
            read_reals(path, "duty_table", 64, values);
            foreach (duty_table[c]) begin
                if (values[c] <= 0.0 || values[c] >= 1.0)
                    $fatal(1, "duty_table[%0d] = %g is not a fraction of the period", c, values[c]);
                duty_table[c] = values[c];
            end
            from_file = 1;
        end
        loaded = 1;
    end

    // TRANSFER
    // An unknown code (before reset) holds the last duty.
    always @(code, duty_in, loaded)
        if (!$isunknown(code))
            duty_out = from_file ? duty_table[code] : duty_in + ($itor(code) - 32.0) * STEP;

endmodule
