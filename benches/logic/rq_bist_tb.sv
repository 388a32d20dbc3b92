`timescale 1ns/1ps

module rq_bist_pair #(
  parameter        DEFECT = "none",
  parameter int    WORD = 0,
  parameter int    BIT = 0,
  parameter int    BLOCK = 0,
  parameter [7:0]  VALUE = 8'h00
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  output logic       cen,
  output logic       wen,
  output logic [4:0] a,
  output logic [7:0] d,
  output logic       busy,
  output logic       done,
  output logic       pass,
  output logic [4:0] fail_addr,
  output logic [7:0] fail_bits
);

  logic [7:0] q;

  raven_quad_model #(.DEFECT(DEFECT), .WORD(WORD), .BIT(BIT), .BLOCK(BLOCK), .VALUE(VALUE)) macro (
    .clk(clk), .cen(cen), .wen(wen), .a(a), .d(d), .q(q)
  );

  rq_bist bist (
    .clk(clk), .rst_n(rst_n), .start(start), .q(q),
    .cen(cen), .wen(wen), .a(a), .d(d),
    .busy(busy), .done(done), .pass(pass), .fail_addr(fail_addr), .fail_bits(fail_bits)
  );

endmodule

module rq_bist_tb;

  localparam int CASES = 9;
  localparam int COMMANDS = 216;
  localparam int LIMIT = 400;
  localparam int RUNS = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  int   failures = 0;
  int   commands = 0;

  logic [CASES-1:0] cen, wen, busy, done, pass;
  logic [CASES-1:0][4:0] a, fail_addr;
  logic [CASES-1:0][7:0] d, fail_bits;

  // read flag, address, write data
  logic [13:0] trace [COMMANDS];

  initial forever begin
    #3 clk = 1'b1;
    #5 clk = 1'b0;
  end

  // macros under test
  `define PAIR(k, defect, word, bit_, block, value) \
    rq_bist_pair #(.DEFECT(defect), .WORD(word), .BIT(bit_), .BLOCK(block), .VALUE(value)) pair``k ( \
      .clk(clk), .rst_n(rst_n), .start(start), .cen(cen[k]), .wen(wen[k]), .a(a[k]), .d(d[k]), \
      .busy(busy[k]), .done(done[k]), .pass(pass[k]), .fail_addr(fail_addr[k]), .fail_bits(fail_bits[k]));

  `PAIR(0, "none", 0, 0, 0, 8'h00)
  `PAIR(1, "stuck", 5, 2, 0, 8'h01)
  `PAIR(2, "stuck", 12, 7, 0, 8'h00)
  `PAIR(3, "alias", 0, 1, 0, 8'h00)
  `PAIR(4, "alias", 0, 4, 0, 8'h00)
  `PAIR(5, "dead", 19, 0, 0, 8'h00)
  `PAIR(6, "read_after_write", 0, 0, 2, 8'h00)
  `PAIR(7, "read_after_write", 0, 0, 0, 8'h00)
  `PAIR(8, "read_after_write_ones", 0, 0, 3, 8'h00)

  function automatic logic [7:0] pattern(input int phase, input int word);
    logic [4:0] address;
    address = word[4:0];
    case (phase)
      0: return address[0] ? 8'haa : 8'h55;
      1: return address[0] ? 8'h55 : 8'haa;
      default: return {~address[2:0], address};
    endcase
  endfunction

  task automatic build_trace;
    int n;
    logic [7:0] base;
    n = 0;
    for (int phase = 0; phase < 3; phase++)
      for (int read = 0; read < 2; read++)
        for (int word = 0; word < 32; word++) begin
          trace[n] = {read[0], word[4:0], pattern(phase, word)};
          n++;
        end
    for (int block = 0; block < 4; block++)
      for (int polarity = 0; polarity < 2; polarity++) begin
        base = polarity ? 8'h00 : 8'hff;
        trace[n] = {1'b0, 5'(8 * block), base};
        trace[n + 1] = {1'b0, 5'(8 * block + 1), ~base};
        trace[n + 2] = {1'b1, 5'(8 * block), 8'h00};
        n += 3;
      end
  endtask

  // command trace of the good macro, as the macro samples it
  always @(posedge clk) begin
    // a reduction, since Icarus 13 takes some known values for unknown in if ($isunknown(...))
    if (rst_n && ^{cen[0], wen[0], a[0], d[0], busy[0], done[0], pass[0]} === 1'bx) begin
      $display("error: unknown output at %0t", $time);
      failures++;
    end
    if (rst_n && cen[0] === 1'b0) begin
      if (commands >= COMMANDS) begin
        $display("error: command %0d beyond the sequence at %0t", commands, $time);
        failures++;
      end else if (wen[0] !== trace[commands][13] || a[0] !== trace[commands][12:8]
                   || (!wen[0] && d[0] !== trace[commands][7:0])) begin
        $display("error: command %0d is %s %0d %h, expected %s %0d %h", commands,
                 wen[0] ? "read" : "write", a[0], d[0], trace[commands][13] ? "read" : "write",
                 trace[commands][12:8], trace[commands][7:0]);
        failures++;
      end
      commands++;
    end
  end

  task automatic request;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (busy !== '1 || done !== '0) begin
      $display("error: start gave busy %b done %b", busy, done);
      failures++;
    end
  endtask

  task automatic finish(input int run);
    int cycles;
    cycles = 0;
    while (done !== '1 && cycles < LIMIT) begin
      @(posedge clk);
      cycles++;
      if (run == 1 && cycles == 50) request_while_busy();
    end
    if (done !== '1) begin
      $display("error: done %b after %0d cycles", done, LIMIT);
      failures++;
    end
    if (busy !== '0) begin
      $display("error: busy %b at done", busy);
      failures++;
    end
    if (commands != COMMANDS) begin
      $display("error: %0d commands, expected %0d", commands, COMMANDS);
      failures++;
    end
  endtask

  // a start while busy is ignored
  task automatic request_while_busy;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic verify(input int k, input string label, input logic passed,
                        input logic [4:0] address, input logic [7:0] bits);
    $display("%s: pass %b fail_addr %0d fail_bits %h", label, pass[k], fail_addr[k], fail_bits[k]);
    if (pass[k] !== passed || fail_addr[k] !== address || fail_bits[k] !== bits) begin
      $display("error: %s expected pass %b fail_addr %0d fail_bits %h", label, passed, address, bits);
      failures++;
    end
  endtask

  initial begin
    build_trace();
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);
    for (int k = 0; k < CASES; k++)
      if ({cen[k], wen[k], a[k], d[k], busy[k], done[k], pass[k], fail_addr[k], fail_bits[k]}
          !== {2'b11, 29'd0}) begin
        $display("error: pair %0d outputs after reset differ from cen 1, wen 1, others 0", k);
        failures++;
      end

    for (int run = 0; run < RUNS; run++) begin
      commands = 0;
      request();
      finish(run);
      repeat (3) @(posedge clk);

      // first failures, worked out from the sequence
      verify(0, "good", 1'b1, 5'd0, 8'h00);
      if (run == 0)
        verify(1, "word 5 bit 2 stuck at 1", 1'b0, 5'd5, 8'h04);
      else
        verify(1, "word 5 repaired", 1'b1, 5'd0, 8'h00);
      verify(2, "word 12 bit 7 stuck at 0", 1'b0, 5'd12, 8'h80);
      verify(3, "address bit 1 ignored", 1'b0, 5'd0, 8'h42);
      verify(4, "address bit 4 ignored", 1'b0, 5'd0, 8'h10);
      verify(5, "word 19 dead, reads 00", 1'b0, 5'd19, 8'haa);
      verify(6, "read after write in sub-block 2", 1'b0, 5'd16, 8'hff);
      verify(7, "read after write in sub-block 0", 1'b0, 5'd0, 8'hff);
      verify(8, "written ones on the last read", 1'b0, 5'd24, 8'hff);
      if (done !== '1) begin
        $display("error: done not held");
        failures++;
      end

      // the second run must clear the first run's failure
      pair1.macro.defective = 1'b0;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
