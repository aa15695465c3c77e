// Duty sensor: three low-pass sections behind the half step and the chop swap.
`timescale 1ns / 1ps

module duty_sense_model #(
    parameter real GAIN_MV = 11.05,     // per 1% of duty above 50%, chop low
    parameter real HALF_MV = 2.1,       // added when half is high, chop low
    parameter real TAU1_NS = 13.0,
    parameter real TAU2_NS = 5.0,
    parameter real TAU3_NS = 2.5
) (
    input  real  duty,
    input  logic chop,
    input  logic half,
    output real  vdiff_mv
);

    import block_params::*;

    localparam real STEP_NS = 0.1;
    localparam int  TERMS   = 30;

    real gain_mv = GAIN_MV;
    real half_mv = HALF_MV;
    real tau_ns [0:2];

    real x_mv;                          // sensed level with the half step
    real u_mv;                          // after the chop swap
    real phi   [0:2][0:2];              // state over one step
    real gamma [0:2];                   // held input over one step
    real state [0:2];
    real next  [0:2];
    real held_mv;

    // Scratch for the matrix exponential
    real m     [0:3][0:3];
    real term  [0:3][0:3];
    real sum   [0:3][0:3];
    real prod  [0:3][0:3];

    // INPUT
    // The half step is added ahead of the swap, as in the circuit, so chop
    // inverts it together with the duty term.
    assign x_mv = gain_mv * (duty - 0.5) * 100.0 + (half === 1'b1 ? half_mv : 0.0);
    assign u_mv = chop === 1'b1 ? -x_mv : x_mv;

    initial begin : run
        bit    given;
        string path;
        real   values[];

        // Parameters
        tau_ns[0] = TAU1_NS;
        tau_ns[1] = TAU2_NS;
        tau_ns[2] = TAU3_NS;
        file_given(given, path);
        if (given) begin
            read_real(path, "sense_gain_mv", gain_mv);
            read_real(path, "sense_half_mv", half_mv);
            read_reals(path, "sense_tau_ns", 3, values);
            foreach (tau_ns[i])
                tau_ns[i] = values[i];
        end
        foreach (tau_ns[i])
            if (!(tau_ns[i] >= STEP_NS))
                $fatal(1, "sensor time constant %g ns is below the %g ns step", tau_ns[i], STEP_NS);

        // EXACT DISCRETISATION
        // exp(M) with M = [A b; 0 0] * STEP_NS gives the state matrix and,
        // in its last column, the gain of an input held over the step. The
        // norm of M is at most 2, so the plain Taylor series converges.
        foreach (m[i, j])
            m[i][j] = 0.0;
        m[0][0] = -STEP_NS / tau_ns[0];
        m[0][3] =  STEP_NS / tau_ns[0];
        for (int i = 1; i < 3; i++) begin
            m[i][i - 1] =  STEP_NS / tau_ns[i];
            m[i][i]     = -STEP_NS / tau_ns[i];
        end

        foreach (term[i, j]) begin
            term[i][j] = i == j ? 1.0 : 0.0;
            sum[i][j]  = term[i][j];
        end
        for (int k = 1; k <= TERMS; k++) begin
            foreach (prod[i, j]) begin
                prod[i][j] = 0.0;
                for (int n = 0; n < 4; n++)
                    prod[i][j] += term[i][n] * m[n][j];
            end
            foreach (term[i, j]) begin
                term[i][j] = prod[i][j] / k;
                sum[i][j] += term[i][j];
            end
        end

        foreach (phi[i, j])
            phi[i][j] = sum[i][j];
        foreach (gamma[i])
            gamma[i] = sum[i][3];

        // TIME STEPS
        foreach (state[i])
            state[i] = 0.0;
        vdiff_mv = 0.0;
        forever begin
            held_mv = u_mv;
            #(STEP_NS);
            foreach (next[i]) begin
                next[i] = gamma[i] * held_mv;
                for (int j = 0; j < 3; j++)
                    next[i] += phi[i][j] * state[j];
            end
            foreach (state[i])
                state[i] = next[i];
            vdiff_mv = state[2];
        end
    end

endmodule
