`timescale 1ns / 1ps

module larvet_loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               load,
    input  logic signed [24:0] load_integral,
    input  logic               ramp,
    input  logic               raised,
    input  logic               update,
    input  logic signed [4:0]  error,
    input  logic        [11:0] kp,
    input  logic        [11:0] ki,
    output logic        [6:0]  fine,
    output logic        [6:0]  fine_unary,
    output logic signed [24:0] integral
);

    localparam int FRACTION = 16;
    localparam logic signed [24:0] INTEGRAL_MAX = 25'sd127 <<< FRACTION;

    logic               stage_valid;
    logic signed [17:0] proportional;
    logic signed [17:0] increment;
    logic signed [24:0] integral_sum;
    logic signed [24:0] integral_next;
    logic signed [24:0] modulator_sum;
    logic signed [8:0]  code;
    logic        [15:0] residue;
    logic               take;
    logic               fine_load;
    logic        [6:0]  fine_next;
    logic        [6:0]  unary_next;

    assign take = update && !load;

    // clamped integral, held through a ramp with the proportional path off and the code raised by one
    assign integral_sum = ramp ? integral : integral + 25'(increment);

    always_comb begin
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_MAX;
        else
            integral_next = integral_sum;
    end

    // kp is Q2.10 and ki is Q0.16, so kp*e is moved up 6 bits to the integral's Q.16
    assign modulator_sum = integral_next + (ramp ? 25'sd0 : 25'(proportional) <<< 6) + $signed({9'd0, residue})
                           + (raised ? 25'sd65536 : 25'sd0);
    assign code          = modulator_sum[24:16];

    // the next fine code and its thermometer lines, registered together so that no line can glitch
    assign fine_load = load || stage_valid || ramp;

    assign fine_next = load ? load_integral[22:16] : code < 0 ? 7'd0 : code > 9'sd127 ? 7'd127 : code[6:0];
    assign unary_next = 7'((8'd1 << fine_next[6:4]) - 8'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage_valid  <= 1'b0;
            proportional <= '0;
            increment    <= '0;
            integral     <= '0;
            residue      <= '0;
            fine         <= '0;
            fine_unary   <= '0;
        end else if (clear) begin
            stage_valid  <= 1'b0;
            proportional <= '0;
            increment    <= '0;
            integral     <= '0;
            residue      <= '0;
            fine         <= '0;
            fine_unary   <= '0;
        end else begin
            // products of the captured error
            stage_valid  <= take;
            proportional <= take ? $signed({1'b0, kp}) * error : 18'sd0;
            increment    <= take ? $signed({1'b0, ki}) * error : 18'sd0;

            // integral, modulator and fine one edge later
            if (load) begin
                integral <= load_integral;
                residue  <= '0;
            end else if (stage_valid || ramp) begin
                integral <= integral_next;
                residue  <= modulator_sum[15:0];
            end
            if (fine_load) begin
                fine       <= fine_next;
                fine_unary <= unary_next;
            end
        end
    end

endmodule
