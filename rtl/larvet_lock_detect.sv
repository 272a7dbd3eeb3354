`timescale 1ns / 1ps

module larvet_lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              update,
    input  logic signed [4:0] error,
    output logic              locked,
    output logic              lock_lost,
    output logic              lock_fail
);

    localparam int LOCK_CYCLES     = 64;
    localparam int LOST_CYCLES     = 8;
    localparam int PULL_IN_CYCLES  = 500;

    logic       in_window;
    logic       saturated;
    logic [5:0] good_count;
    logic [2:0] saturated_count;
    logic [8:0] update_count;
    logic       armed;
    logic       lock_now;
    logic       lost_now;

    assign in_window = (error >= -5'sd2) && (error <= 5'sd2);
    assign saturated = (error == -5'sd8) || (error == 5'sd8);
    assign lock_now  = in_window && (good_count == 6'(LOCK_CYCLES - 1)) && !locked;
    assign lost_now  = armed && saturated && (saturated_count == 3'(LOST_CYCLES - 1));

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
            else if (good_count != 6'(LOCK_CYCLES - 1))
                good_count <= good_count + 6'd1;

            // saturated run, counted only once armed
            if (!armed || !saturated || lost_now)
                saturated_count <= '0;
            else
                saturated_count <= saturated_count + 3'd1;

            if (lost_now) begin
                locked    <= 1'b0;
                lock_lost <= 1'b1;
            end else if (lock_now) begin
                locked <= 1'b1;
                armed  <= 1'b1;
            end

            // pull-in time-out
            if (update_count != 9'(PULL_IN_CYCLES))
                update_count <= update_count + 9'd1;
            if (update_count == 9'(PULL_IN_CYCLES - 1) && !armed && !lock_now)
                lock_fail <= 1'b1;
        end
    end

endmodule
