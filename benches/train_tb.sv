`timescale 1ns / 1ps

module train_tb;

    import block_params::*;

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_FFE     = 4'd1;
    localparam logic [3:0] ADDR_DCC     = 4'd3;
    localparam logic [3:0] ADDR_TIMEOUT = 4'd4;
    localparam logic [3:0] ADDR_STATUS  = 4'd5;
    localparam logic [3:0] ADDR_SETTLE  = 4'd6;
    localparam logic [7:0] CTRL_PRBS_ON = 8'h02;

    localparam int FFE_CODES     = 11;
    localparam int WARMUP_CYCLES = 8;   // 32 bits, the length of the pulses
    localparam int MEASURE_CYCLES = 32; // 128 bits, the PRBS7 period and one more bit

    // TX LOGIC
    logic       clk200 = 1'b0;
    logic       clk100 = 1'b0;
    logic       rst_n  = 1'b0;
    logic [7:0] word   = '0;
    logic [3:0] addr   = '0;
    logic [7:0] wdata  = '0;
    logic       we     = 1'b0;
    logic       word_load;
    logic [7:0] rdata;
    logic       cmp_q;
    logic [3:0] d;
    logic [5:0] dcc_code;
    logic       chop;
    logic       half;
    logic       drv_en;
    logic [9:0] post_en;
    logic [2:0] c2;
    logic       ready;

    tx_logic dut (
        .clk200    (clk200),
        .rst_n     (rst_n),
        .word      (word),
        .word_load (word_load),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .rdata     (rdata),
        .cmp_q     (cmp_q),
        .d         (d),
        .dcc_code  (dcc_code),
        .chop      (chop),
        .half      (half),
        .drv_en    (drv_en),
        .post_en   (post_en),
        .c2        (c2),
        .ready     (ready)
    );

    // MODEL
    real  duty_in;
    real  duty_mux;
    real  mean_mv;
    real  even_odd_ps;
    real  vdiff_mv;
    real  offset_mv = 0.0;
    real  cmp_in_mv;
    logic measure = 1'b0;
    logic line;
    real  eye_height_v;

    dcc_adjust_model adjust (
        .code     (dcc_code),
        .drv_en   (drv_en),
        .duty_in  (duty_in),
        .duty_out (duty_mux),
        .mean_mv  (mean_mv)
    );

    clock_path_model clock_path (
        .duty        (duty_mux),
        .even_odd_ps (even_odd_ps)
    );

    duty_sense_model sense (
        .mean_mv  (mean_mv),
        .chop     (chop),
        .half     (half),
        .vdiff_mv (vdiff_mv)
    );

    // The extra offset sits after the chop swap, as a comparator offset does.
    assign cmp_in_mv = vdiff_mv + offset_mv;

    strongarm_model comparator (
        .clk      (clk100),
        .vdiff_mv (cmp_in_mv),
        .q        (cmp_q)
    );

    driver_model driver (
        .clk200       (clk200),
        .d            (d),
        .post_en      (post_en),
        .measure      (measure),
        .line         (line),
        .eye_height_v (eye_height_v)
    );

    // CLOCKS
    real half_period_ns = 2.5;

    initial forever begin
        #(half_period_ns);
        clk200 = ~clk200;
    end

    always @(posedge clk200)
        clk100 <= ~clk100;

    // DECISION TRACE
    // The loop's decision strobe and synchronised comparator output are
    // internal, so they are taken from the loop instance.
    int trace_file = 0;
    int decisions  = 0;

    always @(posedge clk200)
        if (rst_n && dut.dcc.decide === 1'b1) begin
            decisions++;
            if (trace_file != 0)
                $fdisplay(trace_file, "%.3f %0d %0d %0d %0d %0d %0d", $realtime, 2 * half + chop,
                          chop, half, dcc_code, dut.dcc.q, dut.dcc.q ^ chop);
        end

    // BUS
    task automatic bus_write(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk200);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge clk200);
        we    = 1'b0;
    endtask

    // rdata is registered, so the value comes one edge after the address.
    task automatic bus_read(input logic [3:0] address, output logic [7:0] value);
        @(negedge clk200);
        addr = address;
        we   = 1'b0;
        @(negedge clk200);
        value = rdata;
        if ($isunknown(value))
            $fatal(1, "register %0d reads %b", address, value);
    endtask

    // HELPERS
    function automatic bit close(input real a, input real b);
        return (a > b ? a - b : b - a) <= 1e-6 * (a > 0.0 ? a : -a) + 1e-9;
    endfunction

    // SEQUENCE
    initial begin : run
        bit         given;
        string      path;
        string      trace_path;
        real        duty_error;
        real        file_value;
        real        ui_ps;
        bit         have_duty_error;
        logic [7:0] status;
        logic [7:0] value;
        int         settle;
        int         timeout_log2;
        int         cycle_limit;
        int         cycles;
        int         lag_cycles;
        real        eyes [0:FFE_CODES-1];
        int         best;

        // Arguments
        have_duty_error = $value$plusargs("duty_error=%f", duty_error);
        if (!$value$plusargs("ui_ps=%f", ui_ps))
            ui_ps = 0.0;
        void'($value$plusargs("offset_mv=%f", offset_mv));

        file_given(given, path);
        if (given) begin
            read_real(path, "duty_error", file_value);
            if (have_duty_error && !close(duty_error, file_value))
                $fatal(1, "+duty_error=%g but the parameter file was made at %g", duty_error, file_value);
            duty_error = file_value;
            have_duty_error = 1;
            read_real(path, "ui_ps", file_value);
            if (ui_ps > 0.0 && !close(ui_ps, file_value))
                $fatal(1, "+ui_ps=%g but the parameter file was made at %g", ui_ps, file_value);
            ui_ps = file_value;
        end
        if (!have_duty_error)
            $fatal(1, "missing +duty_error=REAL");
        if (duty_error <= -0.5 || duty_error >= 0.5)
            $fatal(1, "+duty_error=%g is not a fraction of the period", duty_error);
        if (ui_ps == 0.0)
            ui_ps = 1250.0;
        if (ui_ps < 0.0)
            $fatal(1, "+ui_ps=%g is not a positive interval", ui_ps);

        duty_in = 0.5 + duty_error;
        half_period_ns = 2.0 * ui_ps / 1000.0;

        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "cannot open %s", trace_path);
        end

        // Reset
        repeat (4) @(negedge clk200);
        rst_n = 1'b1;

        // Training
        // The wait is bounded by the loop's own decision limit.
        bus_read(ADDR_SETTLE, value);
        settle = value;
        bus_read(ADDR_TIMEOUT, value);
        timeout_log2 = value;
        cycle_limit = ((1 << timeout_log2) + 8) * (2 * settle + 8) + 2048;

        cycles = 0;
        forever begin
            bus_read(ADDR_STATUS, status);
            if (status[0] || status[2])
                break;
            cycles += 2;
            if (cycles > cycle_limit)
                $fatal(1, "training still running after %0d clk200 cycles, STATUS %b", cycles, status);
        end

        bus_read(ADDR_DCC, value);
        if (value != {2'b00, dcc_code})
            $fatal(1, "DCC reads %0d while the code in use is %0d", value, dcc_code);

        $display("train.status = %0d", status);
        $display("train.timed_out = %0d", status[2]);
        $display("train.dcc_code = %0d", value);
        $display("train.decisions = %0d", decisions);
        $display("train.even_odd_ps = %.3f", even_odd_ps < 0.0 ? -even_odd_ps : even_odd_ps);
        $display("train.even_odd_signed_ps = %.3f", even_odd_ps);

        // FFE sweep
        // After a time-out drv_en stays low, so there is no eye to sweep, and a parameter file
        // without pulse responses leaves FFE at its reset value.
        $display("train.ffe_swept = %0d", !status[2] && driver.have_pulses);
        if (!status[2] && driver.have_pulses) begin
            lag_cycles = driver.lead / 4 + 2;
            bus_write(ADDR_CTRL, CTRL_PRBS_ON);
            for (int code = 0; code < FFE_CODES; code++) begin
                bus_write(ADDR_FFE, code);
                repeat (WARMUP_CYCLES) @(negedge clk200);
                measure = 1'b1;
                repeat (MEASURE_CYCLES) @(negedge clk200);
                measure = 1'b0;
                repeat (lag_cycles) @(negedge clk200);
                if (eye_height_v != eye_height_v)
                    $fatal(1, "no eye measured at FFE %0d", code);
                eyes[code] = eye_height_v;
                $display("train.ffe_eye FFE %0d %.6f", code, eyes[code]);
            end

            best = 0;
            for (int code = 1; code < FFE_CODES; code++)
                if (eyes[code] > eyes[best])
                    best = code;
            bus_write(ADDR_FFE, best);
            bus_read(ADDR_FFE, value);
            if (value != best)
                $fatal(1, "FFE reads %0d after writing %0d", value, best);

            $display("train.ffe_code = %0d", best);
            $display("train.eye_height_vppd = %.6f", eyes[best]);
        end

        if (trace_file != 0)
            $fclose(trace_file);
        $display("train.done");
        $finish(0);
    end

endmodule
