`timescale 1ns / 1ps

module larvet_lock_detect #(
    parameter int LOCK_CYCLES    = 64,
    parameter int LOST_CYCLES    = 8,
    parameter int PULL_IN_CYCLES = 500
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              update,
    input  logic signed [4:0] error,
    output logic              locked,
    output logic              lock_lost,
    output logic              lock_fail
);

    localparam int GOOD_BITS      = $clog2(LOCK_CYCLES + 1);
    localparam int SATURATED_BITS = $clog2(LOST_CYCLES + 1);
    localparam int UPDATE_BITS    = $clog2(PULL_IN_CYCLES + 1);

    logic                      in_window;
    logic                      saturated;
    logic [GOOD_BITS-1:0]      good_count;
    logic [SATURATED_BITS-1:0] saturated_count;
    logic [UPDATE_BITS-1:0]    update_count;
    logic                      armed;
    logic                      lock_now;
    logic                      lost_now;

    assign in_window = (error >= -5'sd2) && (error <= 5'sd2);
    assign saturated = (error == -5'sd8) || (error == 5'sd8);
    assign lock_now  = in_window && (good_count == GOOD_BITS'(LOCK_CYCLES - 1)) && !locked;
    assign lost_now  = armed && saturated && (saturated_count == SATURATED_BITS'(LOST_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_count      <= '0;
            saturated_count <= '0;
            update_count    <= '0;
            armed           <= 1'b0;
            locked          <= 1'b0;
            lock_lost       <= 1'b0;
            lock_fail       <= 1'b0;
        end else if (clear) begin
            good_count      <= '0;
            saturated_count <= '0;
            update_count    <= '0;
            armed           <= 1'b0;
            locked          <= 1'b0;
            lock_lost       <= 1'b0;
            lock_fail       <= 1'b0;
        end else if (update) begin
            // consecutive in-window errors
            if (!in_window || lost_now)
                good_count <= '0;
            else if (good_count != GOOD_BITS'(LOCK_CYCLES - 1))
                good_count <= good_count + 1'b1;

            // saturated run, counted only once armed
            if (!armed || !saturated || lost_now)
                saturated_count <= '0;
            else
                saturated_count <= saturated_count + 1'b1;

            if (lost_now) begin
                locked    <= 1'b0;
                lock_lost <= 1'b1;
            end else if (lock_now) begin
                locked <= 1'b1;
                armed  <= 1'b1;
            end

            // pull-in time-out
            if (update_count == UPDATE_BITS'(PULL_IN_CYCLES - 1) && !armed && !lock_now)
                lock_fail <= 1'b1;
            if (update_count != UPDATE_BITS'(PULL_IN_CYCLES))
                update_count <= update_count + 1'b1;
        end
    end

endmodule
