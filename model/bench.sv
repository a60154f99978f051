// Model bench

`timescale 1ns / 1ps

module model_bench #(
    parameter int HALF = 64
);
    import model_parameters::*;

    localparam int PERIOD = 50000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic [1:0] gain;
    real ratio;
    real excitation_v;
    real bridge_v;

    logic phase_clk, pd, settle, zero, rev, rst1, rst2, force1, force2, g20, g24, valid, over;
    logic [11:0] code;
    logic signed [13:0] first_raw, second_raw, raw, first_cal, second_cal, cal;
    logic d1, d2;
    real v1, v2;
    int conversions = 0;

    sequencer #(.HALF(HALF)) sequencer (
        .clk, .rst_n, .wake, .zero_check(1'b0), .gain, .d1, .d2,
        .phase_clk, .pd, .settle, .zero, .rev, .rst1, .rst2, .force1, .force2, .g20, .g24,
        .valid, .code, .over,
        .offset_first_raw(first_raw), .offset_second_raw(second_raw), .offset_raw(raw),
        .offset_first_cal(first_cal), .offset_second_cal(second_cal), .offset_cal(cal)
    );

    channel_model channel (
        .phase(phase_clk), .settle, .zero, .rev, .rst1, .rst2, .force1, .force2, .g20, .g24,
        .bridge_v, .excitation_v, .d1, .d2, .v1, .v2
    );

    // Read the conditions of the run
    initial begin
        real gain_value;
        ratio = value_of("ratio");
        excitation_v = value_of("vexc_v");
        gain_value = value_of("gain");
        case (gain_value)
            16.0: gain = 2'd0;
            20.0: gain = 2'd1;
            24.0: gain = 2'd2;
            default: $fatal(1, "model: bad gain %g", gain_value);
        endcase
        bridge_v = ratio * excitation_v;
    end

    // Run the 20 kHz clock, wake up, and leave after the bridge conversion
    always #(PERIOD / 2) clk = !clk;

    initial begin
        #(PERIOD / 5) rst_n = 1'b1;
        #(PERIOD) wake = 1'b1;
        wait (conversions == 1);
        @(negedge clk) wake = 1'b0;
        wait (conversions == 2);
        #(2 * PERIOD);
        $finish;
    end

    // Keep the peak of V2
    real v2_peak_v = 0.0;
    always @(v2) if ((v2 < 0.0 ? -v2 : v2) > v2_peak_v) v2_peak_v = v2 < 0.0 ? -v2 : v2;

    // Keep D of each half, V2 and the final strobe
    // The sums are read before this edge's updates land, as the code is formed.
    int d_first [2];
    int d_second [2];
    real v2_end [2];
    logic d2_final [2];
    always @(posedge clk) begin
        if (sequencer.final_pending) begin
            d_first[conversions] = sequencer.sum_first;
            d_second[conversions] = sequencer.final_second;
            v2_end[conversions] = v2;
            d2_final[conversions] = d2;
        end
    end

    // Report each conversion as the sequencer forms it
    // D plus the residue of V2 after the final decision, in units of Vr, is
    // the unquantised value of a conversion.
    always @(posedge clk) begin
        if (valid) begin
            real reference_v;
            reference_v = channel.reference_v;
            if (conversions == 0) begin
                $display("doff_first = %0d", d_first[0]);
                $display("doff_second = %0d", d_second[0]);
                $display("doff_exact = %.6f", d_first[0] + d_second[0] + (v2_end[0] - polarity(d2_final[0]) * reference_v) / reference_v);
            end else begin
                $display("d_first = %0d", d_first[1]);
                $display("d_second = %0d", d_second[1]);
                $display("d_exact = %.6f", d_first[1] + d_second[1] + (v2_end[1] - polarity(d2_final[1]) * reference_v) / reference_v);
                $display("code = %0d", code);
                $display("unclamped_code = %0d", 2048 + cal);
                $display("over = %0d", over);
                $display("v2_peak_v = %.6f", v2_peak_v);
                $display("reference_v = %.9f", reference_v);
            end
            conversions = conversions + 1;
        end
    end

endmodule
