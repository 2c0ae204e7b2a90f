// Control logic around the ideal model

`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 5000.0;
  localparam int ConvertPeriods = 147;
  localparam int Timeout = 200;
  localparam real FineNorm = 8385.0;

  // Quantisation bound of the fine loop in units of X. Summing the loop's
  // updates through the 129th integrator-2 step gives
  // X - word = y2(129) / (a1 * a2 * 8385), with y2 in units of dVbe. Swept over
  // residues 0.2 to 1.8 (the loop's stable range) on the modulator's equations,
  // |y2(129)| stays below 2.234, so the word lies within 4 * 2.234 / 8385
  // (1.066e-3) of X.
  localparam real Bound = 1.1e-3;

  // Residue range that the SAR and guard steps must leave for the fine loop
  localparam real ResidueLow = 0.2;
  localparam real ResidueHigh = 1.8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic dout;

  logic        en, clka, rst1, rst2, guard, fine, pre, dbit, dtag, busy;
  logic [4:0]  code;
  logic [4:0]  k_lo;
  logic [13:0] fine_sum;
  real vbel = 0.0;
  real vbeh = 0.0;

  int checks = 0;
  int failures = 0;
  int conversions = 0;
  real largest_error = 0.0;
  real dvbe_values[3] = '{0.033, 0.042, 0.058};
  real margins[2] = '{1.0e-3, 1.0e-6};

  ardenz_control control (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .dout     (dout),
    .en       (en),
    .clka     (clka),
    .rst1     (rst1),
    .rst2     (rst2),
    .code     (code),
    .guard    (guard),
    .fine     (fine),
    .pre      (pre),
    .dbit     (dbit),
    .dtag     (dtag),
    .busy     (busy),
    .k_lo     (k_lo),
    .fine_sum (fine_sum)
  );

  ardenz_model model (
    .en    (en),
    .clka  (clka),
    .rst1  (rst1),
    .rst2  (rst2),
    .code  (code),
    .guard (guard),
    .fine  (fine),
    .pre   (pre),
    .vbel  (vbel),
    .vbeh  (vbeh),
    .dout  (dout)
  );

  always #(Period / 2) clk = ~clk;

  task automatic check(input bit pass, input string message);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // Move inputs a quarter period after the rising edge
  task automatic next_quarter();
    @(posedge clk);
    #(Period / 4);
  endtask

  function automatic real word_ratio();
    return k_lo + 2.0 * fine_sum / FineNorm;
  endfunction

  // Convert X once; optionally pulse start again during the conversion
  task automatic convert(input real x, input int repeat_start_at);
    real dvbe;
    int periods;
    logic [4:0] held_k_lo;
    logic [13:0] held_sum;
    real word;

    dvbe = dvbe_values[conversions % 3];
    vbel = x * dvbe;
    vbeh = vbel + dvbe;
    conversions++;

    start = 1'b1;
    next_quarter();
    start = 1'b0;
    check(busy === 1'b1 && en === 1'b1, $sformatf("X %.6f: the conversion did not start", x));

    // Count periods until busy falls
    periods = 0;
    while (busy === 1'b1 && periods < Timeout) begin
      if (periods == repeat_start_at)
        start = 1'b1;
      next_quarter();
      start = 1'b0;
      periods++;
    end
    check(periods == ConvertPeriods,
          $sformatf("X %.6f: the conversion took %0d periods, expected %0d", x, periods, ConvertPeriods));
    check(en === 1'b0 && clka === 1'b0,
          $sformatf("X %.6f: en %b and clka %b after the conversion", x, en, clka));

    // Check the word against X
    word = word_ratio();
    if (word - x > largest_error) largest_error = word - x;
    if (x - word > largest_error) largest_error = x - word;
    check((^{k_lo, fine_sum}) !== 1'bx && word - x <= Bound && x - word <= Bound,
          $sformatf("X %.6f: word %0d %0d reads %.6f, error %.2e against %.1e",
                    x, k_lo, fine_sum, word, word - x, Bound));
    check(x - k_lo >= ResidueLow && x - k_lo <= ResidueHigh,
          $sformatf("X %.6f: k_lo %0d leaves the residue outside %.1f to %.1f", x, k_lo, ResidueLow, ResidueHigh));

    // Check that the word holds and no second conversion starts
    held_k_lo = k_lo;
    held_sum = fine_sum;
    repeat (4) next_quarter();
    check(k_lo === held_k_lo && fine_sum === held_sum && busy === 1'b0,
          $sformatf("X %.6f: word moved to %0d %0d or busy %b after the conversion", x, k_lo, fine_sum, busy));
  endtask

  initial begin
    real x;

    // Release reset away from the clock edges
    #(Period * 2.25) rst_n = 1'b1;
    next_quarter();
    $display("converting values spread over 8.5 to 24");
    for (int i = 0; i < 40; i++) begin
      x = 8.5 + 15.5 * i / 39.0;
      convert(x, 0);
    end

    // Convert either side of each SAR and guard threshold
    $display("converting either side of each integer and half-integer");
    for (int n = 9; n <= 24; n++)
      foreach (margins[i]) begin
        convert(n - margins[i], 0);
        convert(n + margins[i], 0);
        convert(n - 0.5 - margins[i], 0);
        convert(n - 0.5 + margins[i], 0);
      end

    // Pulse start during a coarse step and during the fine cycles
    $display("pulsing start during conversions");
    convert(13.27, 9);
    convert(21.64, 80);
    convert(17.5 + 1.0e-3, 146);

    // Assert reset in the middle of a fine loop, then convert again
    $display("resetting during a conversion");
    vbel = 19.81 * 0.042;
    vbeh = vbel + 0.042;
    start = 1'b1;
    next_quarter();
    start = 1'b0;
    repeat (90) next_quarter();
    rst_n = 1'b0;
    next_quarter();
    check(en === 1'b0 && busy === 1'b0 && clka === 1'b0 && k_lo === '0 && fine_sum === '0,
          $sformatf("reset left en %b busy %b clka %b word %0d %0d", en, busy, clka, k_lo, fine_sum));
    next_quarter();
    rst_n = 1'b1;
    next_quarter();
    convert(11.42, 0);
    convert(19.81, 0);

    $display("conversions = %0d", conversions);
    $display("largest word error %.3e against the bound %.1e", largest_error, Bound);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
