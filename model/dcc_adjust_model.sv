// Duty adjuster: duty of the mux clock and mean of the sensed clock for each trim code.
`timescale 1ns / 1ps

module dcc_adjust_model #(
    parameter real STEP       = 0.0038, // default table, duty per code
    parameter real MEAN_MV    = 11.05,  // default sensed mean per 1% of duty above 50%
    parameter real DRV_EN_DUTY = 0.0    // default duty change when drv_en rises
) (
    input  logic [5:0] code,
    input  logic       drv_en,
    input  real        duty_in,
    output real        duty_out,
    output real        mean_mv
);

    import block_params::*;

    localparam int HIGH_CODES = 6;

    real duty_table [0:63];
    real mean_table [0:63];
    real high_table [0:HIGH_CODES-1];
    int  high_first = 0;
    bit  from_file  = 0;
    bit  loaded     = 0;

    // PARAMETERS
    // A file holds the duty with drv_en low at every code, as the chip trains,
    // and with drv_en high only at the codes around the sensor's zero, where
    // training ends. The mean is taken with drv_en low, the only state in
    // which the loop reads the sensor.
    initial begin : load
        bit    given;
        string path;
        real   values[];
        real   first;

        file_given(given, path);
        if (given) begin
            read_reals(path, "duty_table", 64, values);
            foreach (duty_table[c]) begin
                if (values[c] <= 0.0 || values[c] >= 1.0)
                    $fatal(1, "duty_table[%0d] = %g is not a fraction of the period", c, values[c]);
                duty_table[c] = values[c];
            end
            read_reals(path, "mean_table_mv", 64, values);
            foreach (mean_table[c])
                mean_table[c] = values[c];
            read_real(path, "duty_high_first", first);
            high_first = $rtoi(first);
            if ($itor(high_first) != first || high_first < 0 || high_first > 64 - HIGH_CODES)
                $fatal(1, "duty_high_first %g is not a code from 0 to %0d", first, 64 - HIGH_CODES);
            read_reals(path, "duty_table_high", HIGH_CODES, values);
            foreach (high_table[c]) begin
                if (values[c] <= 0.0 || values[c] >= 1.0)
                    $fatal(1, "duty_table_high[%0d] = %g is not a fraction of the period", c, values[c]);
                high_table[c] = values[c];
            end
            from_file = 1;
        end
        loaded = 1;
    end

    // TRANSFER
    // An unknown code (before reset) holds the last outputs.
    always @(code, drv_en, duty_in, loaded)
        if (!$isunknown(code)) begin
            if (!from_file)
                duty_out = duty_in + ($itor(code) - 32.0) * STEP + (drv_en === 1'b1 ? DRV_EN_DUTY : 0.0);
            else if (drv_en !== 1'b1)
                duty_out = duty_table[code];
            else if (code >= high_first && code < high_first + HIGH_CODES)
                duty_out = high_table[code - high_first];
            else
                $fatal(1, "drv_en is high at code %0d, outside codes %0d to %0d of the drv_en-high table",
                       code, high_first, high_first + HIGH_CODES - 1);
            mean_mv = from_file ? mean_table[code] : (duty_in + ($itor(code) - 32.0) * STEP - 0.5) * 100.0 * MEAN_MV;
        end

endmodule
