`timescale 1ns/1ps

module rq_bist_reset_tb;

  localparam int RELEASED_CYCLES = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [7:0] q = 8'hxx;
  int unknown_outputs = 0;

  logic       cen, wen, busy, done, pass;
  logic [4:0] a, fail_addr;
  logic [7:0] d, fail_bits;

  rq_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start), .q(q),
    .cen(cen), .wen(wen), .a(a), .d(d),
    .busy(busy), .done(done), .pass(pass), .fail_addr(fail_addr), .fail_bits(fail_bits)
  );

  task automatic inspect(input string moment);
    logic [30:0] outputs;
    outputs = {cen, wen, a, d, busy, done, pass, fail_addr, fail_bits};
    for (int k = 0; k < $bits(outputs); k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_outputs++;
    if (^outputs === 1'bx) $display("%s: unknown outputs %b", moment, outputs);
  endtask

  initial begin
    // reset with the clock stopped: asynchronous assert
    #1 rst_n = 1'b0;
    #1 inspect("reset, clock stopped");

    repeat (3) begin
      #3 clk = 1'b1;
      #5 clk = 1'b0;
      inspect("reset, clocked");
    end

    rst_n = 1'b1;
    repeat (RELEASED_CYCLES) begin
      #3 clk = 1'b1;
      #5 clk = 1'b0;
      inspect("released");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
