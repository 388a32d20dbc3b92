module rq_ff_array (
  input  logic       clk,
  input  logic       cen,
  input  logic       wen,
  input  logic [4:0] a,
  input  logic [7:0] d,
  output logic [7:0] q
);

  logic [7:0] memory [0:31];

  // q holds between reads, as on the macro
  always_ff @(posedge clk) begin
    if (!cen) begin
      if (!wen) memory[a] <= d;
      else q <= memory[a];
    end
  end

endmodule
