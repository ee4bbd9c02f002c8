// Four-bit counter with enable and synchronous clear
module counter (
  input  wire       clk,
  input  wire       enable,
  input  wire       clear,
  output reg  [3:0] count
);

  always @(posedge clk)
    if (clear)
      count <= 4'd0;
    else if (enable)
      count <= count + 4'd1;

endmodule
