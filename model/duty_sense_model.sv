// Duty sensor: first-order sections on the sensed clock's mean, behind the half step and the chop swap.
`timescale 1ns / 1ps

module duty_sense_model #(
    parameter real SCALE   = 1.0,       // output per mV of the sensed mean, chop low
    parameter real HALF_MV = 2.1,       // added when half is high, chop low
    parameter real TAU1_NS = 13.0,
    parameter real TAU2_NS = 5.0,
    parameter real TAU3_NS = 2.5
) (
    input  real  mean_mv,
    input  logic chop,
    input  logic half,
    output real  vdiff_mv
);

    import block_params::*;

    localparam real STEP_NS      = 0.1;
    localparam int  TERMS        = 30;
    localparam int  MAX_SECTIONS = 8;

    real scale   = SCALE;
    real half_mv = HALF_MV;
    int  sections = 3;
    real tau_ns [0:MAX_SECTIONS-1];

    real x_mv;                                          // sensed level with the half step
    real u_mv;                                          // after the chop swap
    real phi   [0:MAX_SECTIONS-1][0:MAX_SECTIONS-1];    // state over one step
    real gamma [0:MAX_SECTIONS-1];                      // held input over one step
    real state [0:MAX_SECTIONS-1];
    real next  [0:MAX_SECTIONS-1];
    real held_mv;

    // Scratch for the matrix exponential
    real m    [0:MAX_SECTIONS][0:MAX_SECTIONS];
    real term [0:MAX_SECTIONS][0:MAX_SECTIONS];
    real sum  [0:MAX_SECTIONS][0:MAX_SECTIONS];
    real prod [0:MAX_SECTIONS][0:MAX_SECTIONS];

    // INPUT
    // The half step is added ahead of the swap, as in the circuit, so chop
    // inverts it together with the duty term.
    assign x_mv = scale * mean_mv + (half === 1'b1 ? half_mv : 0.0);
    assign u_mv = chop === 1'b1 ? -x_mv : x_mv;

    initial begin : run
        bit    given;
        string path;
        real   values[];
        int    n;

        // Parameters
        tau_ns[0] = TAU1_NS;
        tau_ns[1] = TAU2_NS;
        tau_ns[2] = TAU3_NS;
        file_given(given, path);
        if (given) begin
            read_real(path, "sense_scale", scale);
            read_real(path, "sense_half_mv", half_mv);
            read_reals(path, "sense_tau_ns", 0, values);
            if (values.size() > MAX_SECTIONS)
                $fatal(1, "%0d sensor sections, at most %0d", values.size(), MAX_SECTIONS);
            sections = values.size();
            foreach (values[i])
                tau_ns[i] = values[i];
        end
        for (int i = 0; i < sections; i++)
            if (!(tau_ns[i] >= STEP_NS))
                $fatal(1, "sensor time constant %g ns is below the %g ns step", tau_ns[i], STEP_NS);
        n = sections;

        // EXACT DISCRETISATION
        // exp(M) with M = [A b; 0 0] * STEP_NS gives the state matrix and,
        // in its last column, the gain of an input held over the step. The
        // norm of M is at most 2, so the plain Taylor series converges.
        foreach (m[i, j])
            m[i][j] = 0.0;
        m[0][0] = -STEP_NS / tau_ns[0];
        m[0][n] =  STEP_NS / tau_ns[0];
        for (int i = 1; i < n; i++) begin
            m[i][i - 1] =  STEP_NS / tau_ns[i];
            m[i][i]     = -STEP_NS / tau_ns[i];
        end

        foreach (term[i, j]) begin
            term[i][j] = i == j ? 1.0 : 0.0;
            sum[i][j]  = term[i][j];
        end
        for (int k = 1; k <= TERMS; k++) begin
            for (int i = 0; i <= n; i++)
                for (int j = 0; j <= n; j++) begin
                    prod[i][j] = 0.0;
                    for (int c = 0; c <= n; c++)
                        prod[i][j] += term[i][c] * m[c][j];
                end
            for (int i = 0; i <= n; i++)
                for (int j = 0; j <= n; j++) begin
                    term[i][j] = prod[i][j] / k;
                    sum[i][j] += term[i][j];
                end
        end

        for (int i = 0; i < n; i++) begin
            for (int j = 0; j < n; j++)
                phi[i][j] = sum[i][j];
            gamma[i] = sum[i][n];
        end

        // TIME STEPS
        foreach (state[i])
            state[i] = 0.0;
        vdiff_mv = 0.0;
        forever begin
            held_mv = u_mv;
            #(STEP_NS);
            for (int i = 0; i < n; i++) begin
                next[i] = gamma[i] * held_mv;
                for (int j = 0; j < n; j++)
                    next[i] += phi[i][j] * state[j];
            end
            for (int i = 0; i < n; i++)
                state[i] = next[i];
            vdiff_mv = state[n - 1];
        end
    end

endmodule
