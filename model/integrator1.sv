// First integrator

`timescale 1ns / 1ps

module integrator1 (
    input  logic phase,
    input  logic settle,
    input  logic zero,
    input  logic rev,
    input  logic rst1,
    input  logic d1,
    input  real  amp_v,
    input  real  reference_v,
    output real  v1
);
    import model_parameters::*;

    localparam int LATE = 100;

    // Scale and ratio of each OTA polarity, and the leak of finite OTA gain
    real scale [2];
    real ratio_error [2];
    real leak;

    // Residues of each input mode (0 bridge, 1 zero) and polarity, at V1
    real reset_v [2][2];
    real slope_v [2][2];
    real deficit_v [2][2];

    logic revi;

    initial begin
        foreach (scale[h]) begin
            string half;
            half = h ? "second" : "first";
            scale[h] = value_of({"int1_scale_", half});
            ratio_error[h] = value_of({"int1_ratio_error_", half});
            foreach (reset_v[m]) begin
                string mode;
                mode = m ? "zero" : "bridge";
                reset_v[m][h] = value_of({mode, "_", half, "_reset_v"});
                slope_v[m][h] = value_of({mode, "_", half, "_slope_v"});
                deficit_v[m][h] = value_of({mode, "_", half, "_reference_v"});
            end
        end
        leak = value_of("int1_leak");
        revi = 1'b0;
        v1 = 0.0;
    end

    // Integrate in phase 1
    // REV reaches the OTA choppers at the start of a phase 1, and the
    // residues are taken in the physical frame of V1, so each OTA polarity
    // has its own. The offset deck's reference deficit holds the scale of
    // Cref1 as built at its seed, so only what it adds beyond the block
    // runs' scale is applied on top.
    always @(posedge phase) begin
        int m;
        int h;
        real input_scale;
        real step;
        #LATE;
        revi = rev;
        m = zero;
        h = revi;
        input_scale = scale[h] * (1.0 + ratio_error[h]);
        step = scale[h] * reference_v - (deficit_v[m][h] - (1.0 - scale[h]) * reference_v);
        if (settle) v1 <= 0.0;
        else if (rst1) v1 <= reset_v[m][h];
        else v1 <= v1 * (1.0 - leak) + input_scale * amp_v - polarity(d1) * step + slope_v[m][h];
    end

endmodule
