// Channel model

`timescale 1ns / 1ps

module channel_model (
    input  logic phase,
    input  logic settle,
    input  logic zero,
    input  logic rev,
    input  logic rst1,
    input  logic rst2,
    input  logic force1,
    input  logic force2,
    input  logic g20,
    input  logic g24,
    input  real  bridge_v,
    input  real  excitation_v,
    output logic d1,
    output logic d2,
    output real  v1,
    output real  v2
);

    real reference_v;
    real amp_v;

    reference reference (.excitation_v, .g24, .step_v(reference_v));

    amplifier amplifier (.phase, .settle, .zero, .reva(rev), .g20, .g24, .bridge_v, .out_v(amp_v));

    integrator1 integrator1 (.phase, .settle, .zero, .rev, .rst1, .d1, .amp_v, .reference_v, .v1);
    comparator #(.NAME("comp1")) comparator1 (.phase, .force_high(force1), .in_v(v1), .decision(d1));

    integrator2 integrator2 (.phase, .settle, .rev, .rst1, .rst2, .d2, .v1, .reference_v, .v2);
    comparator #(.NAME("comp2")) comparator2 (.phase, .force_high(force2), .in_v(v2), .decision(d2));

endmodule
