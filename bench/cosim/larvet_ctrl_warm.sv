`timescale 1ns / 1ps

// test harness: restores one calibrated entry into every mode and requests MODE, so that a transistor
// bench starts the loop directly from its own codes
module larvet_ctrl_warm #(
    parameter int MODE           = 8,
    parameter int HDR            = 9,
    parameter int C              = 8,
    parameter int FINE           = 64,
    parameter int KP             = 338,
    parameter int KI             = 446,
    parameter int BIAS_CYCLES    = 2,
    parameter int HEADER_CYCLES  = 1,
    parameter int REALIGN_CYCLES = 2,
    parameter int TRIM           = 1,
    parameter int TRIM_TRIES     = 0,
    parameter int TRIM_CYCLES    = 0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [15:0] tdc_q,
    input  logic        clk_div,
    output logic        bias_en,
    output logic [1:0]  trim,
    output logic [3:0]  hdr,
    output logic [14:0] c,
    output logic [3:0]  fb,
    output logic [6:0]  fu,
    output logic [4:0]  ndiv,
    output logic        div_rst,
    output logic        locked,
    output logic        lock_lost,
    output logic        lock_fail
);

    logic [2:0]  step;
    logic        en;
    logic        mode_req;
    logic [6:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic        busy;
    logic [1:0]  trim_ctrl;
    logic [3:0]  hdr_ctrl;
    logic [14:0] c_ctrl;
    logic [3:0]  fb_ctrl;
    logic [6:0]  fu_ctrl;
    logic [4:0]  ndiv_ctrl;
    logic        cal_fail;
    logic        range_fail;
    logic [15:0] reg_rdata;

    larvet_ctrl #(
        .BIAS_CYCLES    (BIAS_CYCLES),
        .HEADER_CYCLES  (HEADER_CYCLES),
        .REALIGN_CYCLES (REALIGN_CYCLES),
        .TRIM_TRIES     (TRIM_TRIES),
        .TRIM_CYCLES    (TRIM_CYCLES)
    ) ctrl (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .en         (en),
        .mode       (4'(MODE)),
        .mode_req   (mode_req),
        .tdc_q      (tdc_q),
        .clk_div    (clk_div),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .bias_en    (bias_en),
        .trim       (trim_ctrl),
        .hdr        (hdr_ctrl),
        .c          (c_ctrl),
        .fb         (fb_ctrl),
        .fu         (fu_ctrl),
        .ndiv       (ndiv_ctrl),
        .div_rst    (div_rst),
        .locked     (locked),
        .lock_lost  (lock_lost),
        .lock_fail  (lock_fail),
        .cal_fail   (cal_fail),
        .range_fail (range_fail),
        .busy       (busy),
        .reg_rdata  (reg_rdata)
    );

    // broadcast writes of the valid word and then fine, kp and ki, from the first cycle after the reset
    // synchroniser; en and mode_req are high from reset, so the entry is valid before the scan reads it
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            step      <= '0;
            en        <= 1'b1;
            mode_req  <= 1'b1;
            reg_addr  <= '0;
            reg_wdata <= '0;
            reg_we    <= 1'b0;
        end else begin
            if (step != 3'd7)
                step <= step + 1'b1;
            reg_we <= step >= 3'd1 && step <= 3'd4;
            case (step)
                3'd1: begin reg_addr <= 7'h78; reg_wdata <= 16'h8000 | 16'(HDR << 4) | 16'(C); end
                3'd2: begin reg_addr <= 7'h79; reg_wdata <= 16'(FINE); end
                3'd3: begin reg_addr <= 7'h7a; reg_wdata <= 16'(KP); end
                3'd4: begin reg_addr <= 7'h7b; reg_wdata <= 16'(KI); end
                default: ;
            endcase
            if (busy)
                mode_req <= 1'b0;
        end
    end

    // the stored codes reach the ring from reset on, so the bench's operating point already holds them
    logic held;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            held <= 1'b1;
        else if (!div_rst && ndiv_ctrl != '0)
            held <= 1'b0;

    // the part's trim was chosen at its own cold start, so the bias runs at TRIM throughout
    assign trim = 2'(TRIM);
    assign hdr  = held ? 4'(HDR) : hdr_ctrl;
    assign c    = held ? 15'((16'd1 << C) - 16'd1) : c_ctrl;
    assign fb   = held ? 4'(FINE % 16) : fb_ctrl;
    assign fu   = held ? 7'((8'd1 << (FINE / 16)) - 8'd1) : fu_ctrl;
    assign ndiv = held ? 5'(8 + MODE) : ndiv_ctrl;

endmodule
