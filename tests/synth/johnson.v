// ----------------------------------------------------------------------
// johnson.v: 8-bit Johnson counter with a gated enable
// ----------------------------------------------------------------------
module johnson_counter (
  input  wire       clk,
  input  wire       reset,
  input  wire       enable,
  input  wire       arm,
  output reg  [7:0] count
);

  wire advance = enable & arm;

  always @(posedge clk) begin
    if (reset)
      count <= 8'b0;
    else if (advance)
      count <= {count[6:0], ~count[7]};
  end

endmodule
