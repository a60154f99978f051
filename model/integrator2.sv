// Second integrator

`timescale 1ns / 1ps

module integrator2 (
    input  logic phase,
    input  logic settle,
    input  logic rev,
    input  logic rst1,
    input  logic rst2,
    input  logic d2,
    input  real  v1,
    input  real  reference_v,
    output real  v2
);
    import model_parameters::*;

    localparam int LATE = 100;

    real scale [2];
    real ratio_error [2];
    real offset_v [2];
    real leak;

    logic revi;

    initial begin
        foreach (scale[h]) begin
            string half;
            half = h ? "second" : "first";
            scale[h] = value_of({"int2_scale_", half});
            ratio_error[h] = value_of({"int2_ratio_error_", half});
            offset_v[h] = value_of({"int2_offset_", half, "_v"});
        end
        leak = value_of("int2_leak");
        revi = 1'b0;
        v2 = 0.0;
    end

    // Integrate the V1 that Cs2 took in phase 2
    // The charge transfer is suppressed in every reset cycle, so integrator 2
    // holds through the second one. V2 is written after every block has read V1.
    always @(posedge phase) begin
        int h;
        #LATE;
        revi = rev;
        h = revi;
        if (settle || rst2) v2 <= 0.0;
        else if (!rst1) v2 <= v2 * (1.0 - leak) + scale[h] * (1.0 + ratio_error[h]) * v1
                             - polarity(d2) * scale[h] * reference_v + offset_v[h];
    end

endmodule
