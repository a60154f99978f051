// Channel bench sequencer entering a bridge conversion

`timescale 1ns / 1ps

module channel_sequencer_tail #(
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

    channel_sequencer #(.HALF(HALF), .GAIN(GAIN)) channel (.*);

    // Enter the tail cycle of the shorted-input conversion when settling ends
    // At this edge the sequencer itself starts the first cycle of that
    // conversion with ZERO raised. Forcing the cycle count, REV and the
    // resets over that edge makes it the tail cycle instead, with ZERO and
    // REV high and no reset, as the product runs it, and each output changes
    // once. The values stay after the release until the sequencer's next
    // assignment, at the edge that starts the bridge conversion.
    always @(negedge clk) begin
        if (rst_n && channel.sequencer.state == 2'd1
                && channel.sequencer.settle_count == channel.sequencer.SETTLE_CYCLES - 1) begin
            force channel.sequencer.cycle = 8'(2 * HALF - 1);
            force channel.sequencer.rev = 1'b1;
            force channel.sequencer.rst1 = 1'b0;
            force channel.sequencer.rst2 = 1'b0;
            @(posedge clk);
            release channel.sequencer.cycle;
            release channel.sequencer.rev;
            release channel.sequencer.rst1;
            release channel.sequencer.rst2;
        end
    end

endmodule
