// ----------------------------------------------------------------------
// free_run.v: counter with both enables tied high
// ----------------------------------------------------------------------
module free_run (
  input  wire       clk,
  input  wire       reset,
  output wire [7:0] count
);

  johnson_counter counter (
    .clk    (clk),
    .reset  (reset),
    .enable (1'b1),
    .arm    (1'b1),
    .count  (count)
  );

endmodule
