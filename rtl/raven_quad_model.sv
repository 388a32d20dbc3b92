`timescale 1ns/1ps

module raven_quad_model #(
  parameter          DEFECT = "none",
  parameter int      WORD = 0,
  parameter int      BIT = 0,
  parameter int      BLOCK = 0,
  parameter [7:0]    VALUE = 8'h00,
  parameter realtime ACCESS = 4.0,
  parameter realtime INVALID = 0.3
) (
  input  logic       clk,
  input  logic       cen,
  input  logic       wen,
  input  logic [4:0] a,
  input  logic [7:0] d,
  output logic [7:0] q
);

  // cleared by a bench to repair the macro
  logic       defective = 1'b1;
  logic [7:0] memory [0:31];
  logic       wrote;
  logic [1:0] wrote_block;
  logic [7:0] wrote_data;
  logic       disturbed;

  initial begin
    q = 8'hxx;
    wrote = 1'b0;
  end

  // alias: address bit BIT ignored
  function automatic logic [4:0] row(input logic [4:0] address);
    if (defective && DEFECT == "alias") return address & ~(5'd1 << BIT);
    return address;
  endfunction

  function automatic logic [7:0] stored(input logic [4:0] address);
    logic [7:0] value;
    value = memory[row(address)];
    // stuck: bit BIT of word WORD reads VALUE[0]; dead: word WORD never stores and reads VALUE
    if (defective && DEFECT == "stuck" && address == WORD) value[BIT] = VALUE[0];
    if (defective && DEFECT == "dead" && address == WORD) value = VALUE;
    return value;
  endfunction

  always @(posedge clk) begin
    if (cen === 1'b0 && ^{wen, a} !== 1'bx) begin
      if (!wen) begin
        if (!(defective && DEFECT == "dead" && a == WORD)) memory[row(a)] <= d;
      end else begin
        disturbed = defective && wrote && wrote_block == a[4:3] && a[4:3] == BLOCK;
        q <= #(INVALID) 8'hxx;
        // read right after a write in sub-block BLOCK: read_after_write returns
        // the written data, read_after_write_ones adds the written ones
        if (disturbed && DEFECT == "read_after_write")
          q <= #(ACCESS) wrote_data;
        else if (disturbed && DEFECT == "read_after_write_ones")
          q <= #(ACCESS) stored(a) | wrote_data;
        else
          q <= #(ACCESS) stored(a);
      end
    end else if (cen !== 1'b1) begin
      // an unknown access may have hit any word
      q <= #(INVALID) 8'hxx;
      for (int k = 0; k < 32; k++) memory[k] <= 8'hxx;
    end

    wrote <= cen === 1'b0 && wen === 1'b0;
    wrote_block <= a[4:3];
    wrote_data <= d;
  end

endmodule
