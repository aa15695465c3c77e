// StrongARM comparator on clk100.
`timescale 1ns / 1ps

module strongarm_model #(
    parameter real VOS_MV = 0.0         // input offset, added to inp - inn
) (
    input  logic clk,
    input  real  vdiff_mv,
    output logic q
);

    import block_params::*;

    real vos_mv = VOS_MV;

    // PARAMETERS
    initial begin : load
        bit    given;
        string path;

        file_given(given, path);
        if (given)
            read_real(path, "cmp_vos_mv", vos_mv);
    end

    // DECISION
    initial q = 1'b0;

    always @(posedge clk)
        q <= vdiff_mv + vos_mv > 0.0;

endmodule
