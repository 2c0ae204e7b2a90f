// Control logic reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 5000.0;
  localparam int ConvertPeriods = 147;
  localparam int OutputCount = 13;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic dout = 1'bx;

  logic       en, clka, rst1, rst2, guard, fine, pre, dbit, dtag, busy;
  logic [4:0] code;
  logic [4:0] k_lo;
  logic [13:0] fine_sum;

  integer seed = 7;
  logic [OutputCount-1:0] unknown_seen = '0;
  int unknown_outputs;
  int failures = 0;
  bit counting = 1'b0;
  bit conversion_done = 1'b0;
  realtime en_rise = -1.0;
  int en_pulses = 0;

  ardenz_control dut (.*);

  always #(Period / 2) clk = ~clk;

  // Drive inputs a quarter period after the rising edge
  task automatic next_quarter();
    @(posedge clk);
    #(Period / 4);
  endtask

  // Sample outputs eight times a period
  initial begin
    wait (counting);
    forever begin
      unknown_seen |= {$isunknown(en), $isunknown(clka), $isunknown(rst1),
                       $isunknown(rst2), $isunknown(code), $isunknown(guard),
                       $isunknown(fine), $isunknown(pre), $isunknown(dbit), $isunknown(dtag),
                       $isunknown(busy), $isunknown(k_lo), $isunknown(fine_sum)};
      #(Period / 8);
    end
  end

  // Check the enable width
  always @(en) begin
    if (counting && en === 1'b1) begin
      en_rise = $realtime;
      en_pulses++;
    end else if (counting && en === 1'b0 && en_rise >= 0.0) begin
      if ($realtime - en_rise != ConvertPeriods * Period) begin
        $display("EN was high for %0.1f periods", ($realtime - en_rise) / Period);
        failures++;
      end
    end
  end

  // Check that CLKA is still while EN is low
  always @(clka) begin
    if (counting && en !== 1'b1) begin
      $display("CLKA moved to %b at %0t with EN low", clka, $realtime);
      failures++;
    end
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Assert reset with unknown inputs
    #1000 rst_n = 1'b0;
    $display("reset asserted at %0t", $realtime);
    #(Period) counting = 1'b1;

    // Randomise the inputs while reset is held
    repeat (4) begin
      next_quarter();
      start = $random(seed);
      dout  = $random(seed);
    end

    // Release reset and idle with start low
    next_quarter();
    rst_n = 1'b1;
    start = 1'b0;
    dout  = 1'bx;
    $display("reset released at %0t", $realtime);
    repeat (4) next_quarter();

    // Start one conversion
    start = 1'b1;
    dout  = $random(seed);
    next_quarter();
    start = 1'b0;
    $display("conversion started at %0t", $realtime);

    // Feed a decision pattern until busy falls
    for (int i = 0; i < 2 * ConvertPeriods && busy !== 1'b0; i++) begin
      dout = $random(seed);
      next_quarter();
    end
    dout = 1'bx;
    conversion_done = busy === 1'b0;
    $display("conversion ended at %0t", $realtime);
    repeat (4) next_quarter();

    // Count and report results
    if (!conversion_done || en_pulses != 1) begin
      $display("expected one conversion, saw %0d EN pulses", en_pulses);
      failures++;
    end
    for (int i = 0; i < OutputCount; i++)
      unknown_outputs += unknown_seen[i];
    if (unknown_seen != '0)
      $display("unknown output flags (en first): %b", unknown_seen);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
