// Driver and channel: bits on the line and the inner eye at the modulator.
`timescale 1ns / 1ps

module driver_model #(
    parameter real MAIN_V = 0.50,       // default pulse, main cursor
    parameter real POST_V = 0.10,       // default pulse, first post-cursor
    parameter real SLICES = 25.0        // default post slice is the main tap over this
) (
    input  logic       clk200,
    input  logic [3:0] d,
    input  logic [9:0] post_en,
    input  logic       measure,
    output logic       line,
    output real        eye_height_v
);

    import block_params::*;

    localparam int  PHASES   = 32;      // samples a UI
    localparam int  SAMPLES  = 1024;    // default pulse length, 32 UI
    localparam int  PEAK     = 64;      // default main cursor, 2 UI after launch

    real h_main[];
    real h_post[];
    bit  have_pulses = 1;               // a file for a run that judges no eye holds none
    int  first_sample;                  // i0
    int  lead;                          // later bits that reach the measured bit
    int  span;                          // bits that reach the measured bit

    // History, newest bit first
    real symbols[];
    int  windows[];

    // Pulse of one symbol with the post tap folded in, per phase
    real taps[];
    int  taps_code = -1;

    // Eye of the current window
    real lowest_one  [0:PHASES-1];
    real highest_zero[0:PHASES-1];
    bit  seen_one;
    bit  seen_zero;
    int  window = 0;
    bit  measuring = 0;

    real no_eye = $bitstoreal(64'h7FF8000000000000);   // NaN until both levels are seen
    real ui_ns = 1.25;
    real file_ui_ps = 0.0;
    real last_edge = -1.0;

    // DEFAULT PULSE
    // Raised-cosine cursors one UI wide at half height, so the cursors of
    // neighbouring bits add to a flat level between them.
    function automatic real raised_cosine(input int offset);
        if (offset <= -PHASES || offset >= PHASES)
            return 0.0;
        return 0.5 * (1.0 + $cos(3.141592653589793 * offset / PHASES));
    endfunction

    initial begin : load
        bit    given;
        string path;
        real   step_ps;
        real   ui_ps;
        int    peak;
        bit    found;
        bit    step_given;

        file_given(given, path);
        if (given) begin
            has_key(path, "pulse_main", have_pulses);
            read_real(path, "ui_ps", file_ui_ps);
            if (file_ui_ps <= 0.0)
                $fatal(1, "ui_ps %g is not positive", file_ui_ps);
            ui_ns = file_ui_ps / 1000.0;
        end
        if (given && !have_pulses) begin
            has_key(path, "pulse_post", found);
            has_key(path, "pulse_step_ps", step_given);
            if (found || step_given)
                $fatal(1, "parameter file %s holds pulse_post or pulse_step_ps without pulse_main", path);
        end else if (given) begin
            read_reals(path, "pulse_main", 0, h_main);
            read_reals(path, "pulse_post", 0, h_post);
            read_real(path, "pulse_step_ps", step_ps);
            if (h_main.size() != h_post.size() || h_main.size() < PHASES)
                $fatal(1, "pulse_main has %0d samples and pulse_post %0d, equal and at least %0d needed",
                       h_main.size(), h_post.size(), PHASES);
            if (file_ui_ps <= 0.0 || step_ps * PHASES < 0.999 * file_ui_ps || step_ps * PHASES > 1.001 * file_ui_ps)
                $fatal(1, "pulse_step_ps %g is not ui_ps %g over %0d", step_ps, file_ui_ps, PHASES);
        end else begin
            h_main = new[SAMPLES];
            h_post = new[SAMPLES];
            foreach (h_main[i]) begin
                h_main[i] = MAIN_V * raised_cosine(i - PEAK) + POST_V * raised_cosine(i - PEAK - PHASES);
                h_post[i] = h_main[i] / SLICES;
            end
            if ($value$plusargs("ui_ps=%f", ui_ps))
                ui_ns = ui_ps / 1000.0;
        end

        // Alignment
        if (have_pulses) begin
            peak = 0;
            foreach (h_main[i])
                if (h_main[i] > h_main[peak])
                    peak = i;
            first_sample = peak >= PHASES / 2 ? peak - PHASES / 2 : 0;
            lead = (first_sample + PHASES - 1) / PHASES;
            span = lead + (h_main.size() + PHASES - 1 - first_sample) / PHASES + 1;

            symbols = new[span];
            windows = new[span];
            foreach (symbols[q]) begin
                symbols[q] = -1.0;
                windows[q] = 0;
            end
            taps = new[PHASES * span];
        end
        eye_height_v = no_eye;
    end

    // COMBINED PULSE
    // The post stream is the main stream one UI later, so symbol a(n-q)
    // meets h_main at i0 + p + 32(q - lead) and h_post one UI earlier.
    task automatic build_taps(input int code);
        int index;
        real main_v;
        real post_v;
        for (int p = 0; p < PHASES; p++)
            for (int q = 0; q < span; q++) begin
                index = first_sample + p + PHASES * (q - lead);
                main_v = index >= 0 && index < h_main.size() ? h_main[index] : 0.0;
                post_v = index >= PHASES && index - PHASES < h_post.size() ? h_post[index - PHASES] : 0.0;
                taps[p * span + q] = main_v - code * post_v;
            end
        taps_code = code;
    endtask

    // EYE OF ONE BIT
    // The bit evaluated is `lead` places behind the newest, so that every
    // later bit whose precursor reaches it has already arrived.
    task automatic measure_bit();
        real v;
        real best;
        int  code;

        if (windows[lead] == 0 || windows[lead] != window)
            return;

        code = $countones(post_en);
        if (code != taps_code)
            build_taps(code);

        for (int p = 0; p < PHASES; p++) begin
            v = 0.0;
            for (int q = 0; q < span; q++)
                v += symbols[q] * taps[p * span + q];
            if (symbols[lead] > 0.0) begin
                if (!seen_one || v < lowest_one[p])
                    lowest_one[p] = v;
            end else begin
                if (!seen_zero || v > highest_zero[p])
                    highest_zero[p] = v;
            end
        end
        if (symbols[lead] > 0.0)
            seen_one = 1;
        else
            seen_zero = 1;

        if (seen_one && seen_zero) begin
            best = lowest_one[0] - highest_zero[0];
            for (int p = 1; p < PHASES; p++)
                if (lowest_one[p] - highest_zero[p] > best)
                    best = lowest_one[p] - highest_zero[p];
            eye_height_v = best;
        end
    endtask

    // BITS
    always @(posedge clk200) begin
        if (last_edge >= 0.0)
            ui_ns = ($realtime - last_edge) / 4.0;
        if (last_edge >= 0.0 && file_ui_ps > 0.0
                && (ui_ns < 0.99e-3 * file_ui_ps || ui_ns > 1.01e-3 * file_ui_ps))
            $fatal(1, "clk200 gives a UI of %g ns, the pulses were taken at %g ps", ui_ns, file_ui_ps);
        last_edge = $realtime;

        if (measure === 1'b1 && !have_pulses)
            $fatal(1, "the parameter file holds no pulse responses, so there is no eye to measure");

        // A rising measure opens a fresh eye.
        if (measure === 1'b1 && !measuring) begin
            window++;
            seen_one = 0;
            seen_zero = 0;
            eye_height_v = no_eye;
        end
        measuring = measure === 1'b1;

        for (int j = 0; j < 4; j++) begin
            line <= #(j * ui_ns) d[j] === 1'b1;
            if (!have_pulses)
                continue;
            for (int q = span - 1; q > 0; q--) begin
                symbols[q] = symbols[q - 1];
                windows[q] = windows[q - 1];
            end
            symbols[0] = d[j] === 1'b1 ? 1.0 : -1.0;
            windows[0] = measuring ? window : 0;
            measure_bit();
        end
    end

endmodule
