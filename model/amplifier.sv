// CDS amplifier

`timescale 1ns / 1ps

module amplifier (
    input  logic phase,
    input  logic settle,
    input  logic zero,
    input  logic reva,
    input  logic g20,
    input  logic g24,
    input  real  bridge_v,
    output real  out_v
);
    import model_parameters::*;

    localparam int LATE = 100;

    real gain_error;
    real memory;
    real sampled;
    real held;

    initial begin
        gain_error = value_of("amp_gain_error");
        memory = value_of("amp_memory");
        sampled = 0.0;
        held = 0.0;
        out_v = 0.0;
    end

    // Sample the input on the Cs array in phase 1
    // The input mux follows REVA, so the sample carries this phase's polarity.
    always @(posedge phase) begin
        #LATE;
        sampled = (zero ? 0.0 : bridge_v) * (reva ? -1.0 : 1.0);
    end

    // Amplify onto Cf in phase 2
    // C3 still holds the last output, so a fraction of the step from it to the
    // new one is missing. The output swap follows REVA at once.
    always @(negedge phase) begin
        real gain;
        real target;
        #LATE;
        gain = g24 ? 24.0 : g20 ? 20.0 : 16.0;
        target = gain * (1.0 + gain_error) * sampled;
        held = settle ? 0.0 : target + memory * (held - target);
        out_v = held * (reva ? -1.0 : 1.0);
    end

endmodule
