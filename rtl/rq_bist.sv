module rq_bist (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] q,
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

  typedef enum logic [2:0] {
    CHECKER,
    INVERSE,
    UNIQUE,
    BITLINE,
    DRAIN
  } phase_t;

  phase_t     phase;
  logic       reading;
  logic [4:0] index;
  logic       launch;
  logic       check;
  logic [4:0] check_addr;
  logic [7:0] check_data;
  logic       failed;

  logic       command_read;
  logic [4:0] command_addr;
  logic [7:0] command_data;
  logic       phase_end;
  logic       bitline;

  assign launch = start && !busy;

  // command at the cursor
  assign bitline = phase == BITLINE;
  assign phase_end = bitline ? index == 5'b11110 : index == 5'd31 && reading;

  // in the bitline phase index holds sub-block, polarity and step: write the
  // word, write its neighbour with the opposite data, read the word back at once
  assign command_read = bitline ? index[1:0] == 2'd2 : reading;
  assign command_addr = bitline ? {index[4:3], 2'b00, index[1:0] == 2'd1} : index;
  assign command_data = phase == CHECKER ? {4{index[0], ~index[0]}}
                      : phase == INVERSE ? {4{~index[0], index[0]}}
                      : phase == UNIQUE ? {~index[2:0], index}
                      : {8{index[2] ^ (index[1:0] != 2'd1)}};

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cen <= 1'b1;
      wen <= 1'b1;
      a <= '0;
      d <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      phase <= CHECKER;
      reading <= 1'b0;
      index <= '0;
    end else if (launch) begin
      busy <= 1'b1;
      done <= 1'b0;
      pass <= 1'b0;
      phase <= CHECKER;
      reading <= 1'b0;
      index <= '0;
    end else if (busy) begin
      if (phase == DRAIN) begin
        cen <= 1'b1;
        wen <= 1'b1;
        index <= index + 5'd1;
        if (index[1]) begin
          busy <= 1'b0;
          done <= 1'b1;
          pass <= !failed;
        end
      end else begin
        cen <= 1'b0;
        wen <= command_read;
        a <= command_addr;
        d <= command_data;

        if (bitline)
          index <= index[1:0] == 2'd2 ? {index[4:2] + 3'd1, 2'b00} : index + 5'd1;
        else
          index <= index + 5'd1;
        if (!bitline && index == 5'd31)
          reading <= !reading;
        if (phase_end) begin
          phase <= phase_t'(phase + 3'd1);
          index <= '0;
        end
      end
    end
  end

  // read check, one cycle after the macro samples the read. A read drives d
  // with its expected data, so d and a of the read are all the check needs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check <= 1'b0;
      check_addr <= '0;
      check_data <= '0;
      failed <= 1'b0;
      fail_addr <= '0;
      fail_bits <= '0;
    end else begin
      check <= !cen && wen;
      check_addr <= a;
      check_data <= d;

      if (launch) begin
        failed <= 1'b0;
        fail_addr <= '0;
        fail_bits <= '0;
      end else if (check && !failed) begin
        // an unknown read takes the else branch in simulation and counts as a failure
        if (q == check_data) begin
          failed <= 1'b0;
        end else begin
          failed <= 1'b1;
          fail_addr <= check_addr;
          fail_bits <= q ^ check_data;
        end
      end
    end
  end

endmodule
