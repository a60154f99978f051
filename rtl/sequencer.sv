// todzero sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int HALF = 64,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wake,
    input  logic        zero_check,
    input  logic [1:0]  gain,
    input  logic        d1,
    input  logic        d2,

    output logic        phase_clk,
    output logic        pd,
    output logic        settle,
    output logic        zero,
    output logic        rev,
    output logic        rst1,
    output logic        rst2,
    output logic        force1,
    output logic        force2,
    output logic        g20,
    output logic        g24,

    output logic        valid,
    output logic [11:0] code,
    output logic        over,
    output logic signed [13:0] offset_first_raw,
    output logic signed [13:0] offset_second_raw,
    output logic signed [13:0] offset_raw,
    output logic signed [13:0] offset_first_cal,
    output logic signed [13:0] offset_second_cal,
    output logic signed [13:0] offset_cal
);

    localparam int NORM = (HALF - 2) * (HALF - 1);
    localparam int CYCLES = 2 * HALF;
    localparam int FRACTION = 20;

    // K = (Cref/53) / (G x M x 5e-3/4096) in Q.20, rounded
    function automatic longint k_scaled(input int gain_value, input int reference);
        longint numerator;
        longint denominator;
        numerator = longint'(reference) * 819200 * (longint'(1) << FRACTION);
        denominator = 53 * longint'(gain_value) * NORM;
        return (2 * numerator + denominator) / (2 * denominator);
    endfunction

    localparam longint K16 = k_scaled(16, 4);
    localparam longint K20 = k_scaled(20, 4);
    localparam longint K24 = k_scaled(24, 5);

    typedef enum logic [1:0] {
        POWERDOWN,
        SETTLING,
        CONVERTING,
        STOPPING
    } state_t;

    state_t state;
    logic [7:0] cycle;
    logic [3:0] settle_count;
    logic clock_enable;
    logic converting_zero;

    logic signed [15:0] sum_first;
    logic signed [15:0] sum_second;
    logic signed [15:0] doff_first;
    logic signed [15:0] doff_second;
    logic final_pending;
    logic final_zero;

    // Position of the running cycle inside its conversion
    logic second_half;
    logic [7:0] position;
    assign second_half = cycle >= HALF;
    assign position = second_half ? cycle - HALF + 1 : cycle + 1;

    // Gate the phase clock while it is low
    assign phase_clk = clk & clock_enable;

    // Change the channel controls at falling edges
    // Each control set here is meant for phase 1 of the next cycle, so it
    // is already present in phase 2 of the running one.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWERDOWN;
            cycle <= 8'd0;
            settle_count <= 4'd0;
            clock_enable <= 1'b0;
            pd <= 1'b1;
            settle <= 1'b0;
            zero <= 1'b0;
            rev <= 1'b0;
            rst1 <= 1'b0;
            rst2 <= 1'b0;
            force1 <= 1'b0;
            force2 <= 1'b0;
            g20 <= 1'b0;
            g24 <= 1'b0;
            converting_zero <= 1'b0;
        end else begin
            g20 <= gain != 2'd0;
            g24 <= gain == 2'd2;
            case (state)
                POWERDOWN: begin
                    if (wake) begin
                        state <= SETTLING;
                        pd <= 1'b0;
                        settle <= 1'b1;
                        clock_enable <= 1'b1;
                        settle_count <= 4'd0;
                    end
                end

                SETTLING: begin
                    settle_count <= settle_count + 4'd1;
                    if (settle_count == SETTLE_CYCLES - 1) begin
                        state <= CONVERTING;
                        settle <= 1'b0;
                        cycle <= 8'd0;
                        zero <= 1'b1;
                        converting_zero <= 1'b1;
                        rev <= 1'b0;
                        rst1 <= 1'b1;
                        rst2 <= 1'b1;
                        force1 <= 1'b0;
                        force2 <= 1'b0;
                    end
                end

                CONVERTING: begin
                    if (cycle == CYCLES - 1) begin
                        // Start the next conversion or power down after the final strobe
                        cycle <= 8'd0;
                        rev <= 1'b0;
                        force1 <= 1'b0;
                        force2 <= 1'b0;
                        if (wake) begin
                            zero <= zero_check;
                            converting_zero <= 1'b0;
                            rst1 <= 1'b1;
                            rst2 <= 1'b1;
                        end else begin
                            state <= STOPPING;
                            zero <= 1'b0;
                            rst1 <= 1'b0;
                            rst2 <= 1'b0;
                        end
                    end else begin
                        cycle <= cycle + 8'd1;
                        rev <= (cycle + 1) >= HALF;
                        rst1 <= (cycle + 1) == HALF;
                        rst2 <= 1'b0;
                        force1 <= cycle == 8'd0 || cycle == HALF;
                        force2 <= cycle == 8'd0;
                    end
                end

                // Hold the clock for the final strobe, then power down
                STOPPING: begin
                    state <= POWERDOWN;
                    pd <= 1'b1;
                    clock_enable <= 1'b0;
                end

                default: state <= POWERDOWN;
            endcase
        end
    end

    // Count the decisions at rising edges
    // Every integrating phase 1 uses the decision sampled here. Forced
    // decisions count +1, whatever the comparator held.
    logic [7:0] weight;
    assign weight = HALF[7:0] - position;

    logic signed [15:0] step;
    always_comb begin
        step = 16'sd0;
        if (position >= 2 && position <= HALF - 1) begin
            if (position == 2 || d1) step = step + $signed({8'd0, weight});
            else step = step - $signed({8'd0, weight});
        end
        if (position >= 2) begin
            if ((position == 2 && !second_half) || d2) step = step + 16'sd1;
            else step = step - 16'sd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_first <= 16'sd0;
            sum_second <= 16'sd0;
            doff_first <= 16'sd0;
            doff_second <= 16'sd0;
            final_pending <= 1'b0;
            final_zero <= 1'b0;
        end else begin
            if (final_pending) begin
                final_pending <= 1'b0;
                if (final_zero) begin
                    doff_first <= sum_first;
                    doff_second <= sum_second + (d2 ? 16'sd1 : -16'sd1);
                end
            end
            if (state == CONVERTING) begin
                if (position == 1 && !second_half) begin
                    sum_first <= 16'sd0;
                end else if (!second_half) begin
                    sum_first <= sum_first + step;
                end
                if (position == 1 && second_half) begin
                    sum_second <= 16'sd0;
                end else if (second_half) begin
                    sum_second <= sum_second + step;
                end
                if (cycle == CYCLES - 1) begin
                    final_pending <= 1'b1;
                    final_zero <= converting_zero;
                end
            end
        end
    end

    // Form the code and offsets after the final strobe
    logic signed [15:0] final_second;
    assign final_second = sum_second + (d2 ? 16'sd1 : -16'sd1);

    function automatic logic signed [13:0] scaled(input logic signed [16:0] value, input longint k);
        longint product;
        longint magnitude;
        product = longint'(value) * k;
        magnitude = product < 0 ? -product : product;
        magnitude = (magnitude + (longint'(1) << (FRACTION - 1))) >>> FRACTION;
        return product < 0 ? -magnitude : magnitude;
    endfunction

    longint k_gain;
    always_comb begin
        case (gain)
            2'd1: k_gain = K20;
            2'd2: k_gain = K24;
            default: k_gain = K16;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            code <= 12'd2048;
            over <= 1'b0;
            offset_first_raw <= '0;
            offset_second_raw <= '0;
            offset_raw <= '0;
            offset_first_cal <= '0;
            offset_second_cal <= '0;
            offset_cal <= '0;
        end else begin
            valid <= 1'b0;
            if (final_pending) begin
                logic signed [16:0] total;
                logic signed [16:0] total_cal;
                logic signed [16:0] first_cal;
                logic signed [16:0] second_cal;
                logic signed [15:0] unclamped;
                total = sum_first + final_second;
                first_cal = final_zero ? 17'sd0 : sum_first - doff_first;
                second_cal = final_zero ? 17'sd0 : final_second - doff_second;
                total_cal = first_cal + second_cal;
                offset_first_raw <= scaled(sum_first, k_gain);
                offset_second_raw <= scaled(final_second, k_gain);
                offset_raw <= scaled(total, k_gain);
                offset_first_cal <= scaled(first_cal, k_gain);
                offset_second_cal <= scaled(second_cal, k_gain);
                offset_cal <= scaled(total_cal, k_gain);
                unclamped = 16'sd2048 + scaled(total_cal, k_gain);
                over <= unclamped < 0 || unclamped > 4095;
                code <= unclamped < 0 ? 12'd0 : unclamped > 4095 ? 12'd4095 : unclamped[11:0];
                valid <= 1'b1;
            end
        end
    end

endmodule
