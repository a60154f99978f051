// Channel bench sequencer

`timescale 1ns / 1ps

module channel_sequencer #(
    parameter int HALF = 32,
    parameter logic [1:0] GAIN = 2'd1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic d1,
    input  logic d2,
    output logic phase_clk,
    output logic pd,
    output logic settle,
    output logic zero,
    output logic rev,
    output logic rst1,
    output logic rst2,
    output logic force1,
    output logic force2,
    output logic g20,
    output logic g24,
    output logic valid
);

    logic [11:0] code;
    logic over;
    logic signed [13:0] first_raw, second_raw, raw, first_cal, second_cal, cal;
    integer log;
    integer count = 0;
    logic signed [15:0] d_first, d_second;
    logic d2_final;

    sequencer #(.HALF(HALF)) sequencer (
        .clk, .rst_n, .wake, .zero_check(1'b0), .gain(GAIN), .d1, .d2,
        .phase_clk, .pd, .settle, .zero, .rev, .rst1, .rst2, .force1, .force2, .g20, .g24,
        .valid, .code, .over,
        .offset_first_raw(first_raw), .offset_second_raw(second_raw), .offset_raw(raw),
        .offset_first_cal(first_cal), .offset_second_cal(second_cal), .offset_cal(cal)
    );

    // Log every conversion for the post script
    initial log = $fopen("sequencer.log", "w");

    // Keep D of each half and the final strobe
    // The sums are read before this edge's updates land, as the code is formed.
    always @(posedge clk) begin
        if (sequencer.final_pending) begin
            d_first = sequencer.sum_first;
            d_second = sequencer.final_second;
            d2_final = d2;
        end
    end

    always @(posedge clk) begin
        if (valid) begin
            count = count + 1;
            $fdisplay(log, "conversion %0d code %0d over %0d raw %0d first_raw %0d second_raw %0d cal %0d first_cal %0d second_cal %0d d_first %0d d_second %0d d2_final %0d",
                count, code, over, raw, first_raw, second_raw, cal, first_cal, second_cal, d_first, d_second, d2_final);
            $fflush(log);
        end
    end

endmodule
