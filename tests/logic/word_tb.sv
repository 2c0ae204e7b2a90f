// Control logic word from recorded decisions

`timescale 1ns / 1ps

module word_tb;

  localparam real Period = 5000.0;
  localparam int ConvertPeriods = 147;
  localparam int StreamLength = 135;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic dout = 1'bx;

  logic        en, clka, rst1, rst2, guard, fine, pre, dbit, dtag, busy;
  logic [4:0]  code;
  logic [4:0]  k_lo;
  logic [13:0] fine_sum;

  logic [StreamLength-1:0] stream;
  string path;
  int file;
  int index = 0;
  int next;
  int reads;
  int failures = 0;

  ardenz_control dut (.*);

  always #(Period / 2) clk = ~clk;

  // Count reads by the toggles of dtag
  always @(dtag) if (rst_n) reads++;

  // Read at the falling edge of each coarse step's second period, then every fine and last period
  function automatic bit read_period(int period);
    if (period >= 6 && period <= 16)
      return period % 2 == 0;
    return period >= 18 && period < ConvertPeriods;
  endfunction

  initial begin
    if (!$value$plusargs("records=%s", path)) begin
      $display("no +records= file given");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      $finish(1);
    end

    // Release reset between falling and rising edges
    #(Period * 2.25) rst_n = 1'b1;
    @(posedge clk);

    while ($fscanf(file, "%b\n", stream) == 1) begin
      // Start a conversion
      #(Period / 4) start = 1'b1;
      @(posedge en);
      #(Period / 4) start = 1'b0;
      reads = 0;
      next = 0;

      // Drive each decision before the falling edge that reads it, and X elsewhere
      for (int period = 0; period < ConvertPeriods; period++) begin
        if (read_period(period)) begin
          dout = stream[StreamLength - 1 - next];
          next++;
        end else begin
          dout = 1'bx;
        end
        @(posedge clk);
        #(Period / 4);
      end
      dout = 1'bx;

      // Check the end of the conversion and report the word
      if (busy !== 1'b0 || en !== 1'b0) begin
        $display("record %0d: busy %b and en %b after %0d periods", index, busy, en, ConvertPeriods);
        failures++;
      end
      if (reads != StreamLength) begin
        $display("record %0d: the logic read %0d decisions, expected %0d", index, reads, StreamLength);
        failures++;
      end
      repeat (2) @(posedge clk);
      $display("word %0d %0d %0d", index, k_lo, fine_sum);
      index++;
    end
    $fclose(file);

    $display("records = %0d", index);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
