`timescale 1ps/1fs

module larvet_bringup #(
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

  logic [15:0] code;

  // libvvp runs one simulation a process, so the TDC stand-in shares the controller's
  standin_tdc tdc (
      .start (clk_div),
      .stop  (clk_ref),
      .q     (code)
  );

  larvet_ctrl #(.RELEASE_CYCLES(RELEASE_CYCLES)) ctrl (
      .clk_ref, .rst_n, .en, .tdc_q(code), .clk_div, .hdr_preset, .c_preset, .fine_preset, .kp, .ki, .ndiv_preset,
      .bias_en, .hdr, .c, .fine, .ndiv, .div_rst, .locked, .lock_lost, .lock_fail
  );

endmodule
