`timescale 1ns / 1ps

module larvet_ctrl #(
    parameter int RELEASE_CYCLES = 16
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        en,
    input  logic [15:0] tdc_q,
    input  logic        clk_div,
    input  logic [2:0]  hdr_preset,
    input  logic [3:0]  c_preset,
    input  logic [6:0]  fine_preset,
    input  logic [11:0] kp,
    input  logic [11:0] ki,
    input  logic [4:0]  ndiv_preset,
    output logic        bias_en,
    output logic [2:0]  hdr,
    output logic [3:0]  c,
    output logic [6:0]  fine,
    output logic [4:0]  ndiv,
    output logic        div_rst,
    output logic        locked,
    output logic        lock_lost,
    output logic        lock_fail
);

    logic               reset_n;
    logic               enable;
    logic [4:0]         hold_count;
    logic               run;
    logic               live;
    logic [4:0]         ones;
    logic signed [4:0]  error;
    logic               error_valid;
    logic               update;
    logic signed [24:0] integral;
    logic [2:0]         hdr_run;
    logic [3:0]         c_run;
    logic [6:0]         fine_run;
    logic [4:0]         ndiv_run;

    // reset asserted asynchronously, released on clk_ref
    larvet_sync reset_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (reset_n)
    );

    larvet_sync enable_sync (
        .clk   (clk_ref),
        .rst_n (reset_n),
        .d     (en),
        .q     (enable)
    );

    // start-up hold and divider release
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            bias_en    <= 1'b0;
            hdr_run        <= '0;
            c_run          <= '0;
            ndiv_run       <= '0;
            div_rst    <= 1'b1;
            hold_count <= '0;
            run        <= 1'b0;
            live       <= 1'b0;
        end else if (!enable) begin
            bias_en    <= 1'b0;
            hdr_run        <= '0;
            c_run          <= '0;
            ndiv_run       <= '0;
            div_rst    <= 1'b1;
            hold_count <= '0;
            run        <= 1'b0;
            live       <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            live    <= run;
            if (!run) begin
                hdr_run  <= hdr_preset;
                c_run    <= c_preset;
                ndiv_run <= ndiv_preset;
                if (hold_count == 5'(RELEASE_CYCLES)) begin
                    div_rst <= 1'b0;
                    run     <= 1'b1;
                end else begin
                    hold_count <= hold_count + 5'd1;
                end
            end
        end
    end

    // tdc capture on the falling edge
    always_comb begin
        ones = '0;
        for (int i = 0; i < 16; i++)
            ones = ones + 5'(tdc_q[i]);
    end

    // the code taken on the release edge is skipped because the divider was still held
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            error       <= '0;
            error_valid <= 1'b0;
        end else begin
            error       <= $signed(ones - 5'd8);
            error_valid <= live;
        end
    end

    assign update = run && error_valid;

    larvet_loop_filter loop_filter (
        .clk         (clk_ref),
        .rst_n       (reset_n),
        .clear       (!enable),
        .load        (!run),
        .update      (update),
        .error       (error),
        .fine_preset (fine_preset),
        .kp          (kp),
        .ki          (ki),
        .fine        (fine_run),
        .integral    (integral)
    );

    // presets drive the ring and divider until the loop starts, so an analog bench settles at them from its operating point
    assign hdr  = run ? hdr_run  : hdr_preset;
    assign c    = run ? c_run    : c_preset;
    assign fine = run ? fine_run : fine_preset;
    assign ndiv = run ? ndiv_run : ndiv_preset;

    larvet_lock_detect lock_detect (
        .clk       (clk_ref),
        .rst_n     (reset_n),
        .clear     (!run),
        .update    (update),
        .error     (error),
        .locked    (locked),
        .lock_lost (lock_lost),
        .lock_fail (lock_fail)
    );

endmodule
