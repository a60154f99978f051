// Reference step

`timescale 1ns / 1ps

module reference (
    input  real  excitation_v,
    input  logic g24,
    output real  step_v
);

    // Vr = Vexc x Cref/Cs, Cs of 53 units and Cref of 4, or 5 at gain 24
    always @(excitation_v or g24) step_v = excitation_v * (g24 ? 5.0 : 4.0) / 53.0;

endmodule
