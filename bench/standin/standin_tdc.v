`timescale 1ps/1fs

module standin_tdc (
    input  wire        start,
    input  wire        stop,
    output reg  [15:0] q
);

  parameter real LSB = 27.0;

  real    start_time;
  integer taps;

  initial begin
    q = 16'd0;
    start_time = -1.0e9;
  end

  always @(posedge start) start_time = $realtime;

  always @(posedge stop) begin
    #(8.5 * LSB);
    taps = start ? $rtoi(($realtime - start_time) / LSB) : 0;
    if (taps > 16) taps = 16;
    q = (17'd1 << taps) - 17'd1;
  end

endmodule
