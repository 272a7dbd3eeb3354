`timescale 1ns / 1ps

module larvet_loop_filter (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              load,
    input  logic              update,
    input  logic signed [4:0] error,
    input  logic       [6:0]  fine_preset,
    input  logic       [11:0] kp,
    input  logic       [11:0] ki,
    output logic       [6:0]  fine,
    output logic signed [24:0] integral
);

    localparam int FRACTION = 16;
    localparam logic signed [24:0] INTEGRAL_MAX = 25'sd127 <<< FRACTION;

    logic signed [17:0] proportional;
    logic signed [17:0] increment;
    logic signed [24:0] integral_sum;
    logic signed [24:0] integral_next;
    logic signed [24:0] fine_value;
    logic signed [24:0] modulator_sum;
    logic signed [8:0]  code;
    logic       [15:0]  residue;

    // kp is Q2.10 and ki is Q0.16, so kp*e is moved up 6 bits to the integral's Q.16
    assign proportional = $signed({1'b0, kp}) * error;
    assign increment    = $signed({1'b0, ki}) * error;

    // clamped integral
    assign integral_sum = integral + increment;

    always_comb begin
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else
            integral_next = integral_sum;
    end

    // first-order sigma-delta on the fraction
    assign fine_value    = integral_next + (25'(proportional) <<< 6);
    assign modulator_sum = fine_value + $signed({9'd0, residue});
    assign code          = modulator_sum[24:16];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            residue  <= '0;
            fine     <= '0;
        end else if (clear) begin
            integral <= '0;
            residue  <= '0;
            fine     <= '0;
        end else if (load) begin
            integral <= $signed({2'b00, fine_preset, 16'd0});
            residue  <= '0;
            fine     <= fine_preset;
        end else if (update) begin
            integral <= integral_next;
            residue  <= modulator_sum[15:0];
            if (code < 0)
                fine <= 7'd0;
            else if (code > 9'sd127)
                fine <= 7'd127;
            else
                fine <= code[6:0];
        end
    end

endmodule
