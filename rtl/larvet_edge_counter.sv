`timescale 1ns / 1ps

module larvet_edge_counter #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk_div,
    input  logic                  rst_n,
    input  logic                  window,
    output logic                  window_sync,
    output logic [COUNT_BITS-1:0] count
);

    logic window_meta;

    // the count clears as the synchronised window opens and holds once it closes
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            count       <= '0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            if (window_meta && !window_sync)
                count <= '0;
            else if (window_sync && count != '1)
                count <= count + 1'b1;
        end
    end

endmodule
