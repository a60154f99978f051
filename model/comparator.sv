// Latched comparator

`timescale 1ns / 1ps

module comparator #(
    parameter string NAME = "comp1"
) (
    input  logic phase,
    input  logic force_high,
    input  real  in_v,
    output logic decision
);
    import model_parameters::*;

    localparam int LATE = 100;

    real offset_v;

    initial begin
        offset_v = value_of({NAME, "_offset_v"});
        decision = 1'b1;
    end

    // Strobe as phase 1 ends, a tie deciding +1
    // FORCE reaches the strobe ahead of it, and the SR latch holds the
    // decision through the next phase 1.
    always @(negedge phase) begin
        #LATE;
        decision = force_high || in_v - offset_v >= 0.0;
    end

endmodule
