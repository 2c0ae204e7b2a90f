// Ardenz model bench top

`timescale 1ns / 1ps

module ardenz_model_tb #(
  parameter real Ratio1        = 1.0,
  parameter real Ratio2        = 1.0,
  parameter real Ratio4        = 1.0,
  parameter real Ratio8        = 1.0,
  parameter real Ratio16       = 1.0,
  parameter real FeedbackRatio = 1.0,
  parameter real GuardRatio    = 1.0,
  parameter real Gain1         = 1.0e15,
  parameter real Load1         = 17.5,
  parameter real StepGain1     = 0.5,
  parameter real Offset1       = 0.0,
  parameter real Leak1         = 0.0,
  parameter real Swing1        = 1.0e3,
  parameter real Reset1        = 0.0,
  parameter real Gain2         = 1.0e15,
  parameter real A2            = 0.5,
  parameter real Offset2       = 0.0,
  parameter real Swing2        = 1.0e3,
  parameter real Reset2        = 0.0,
  parameter real CmpOffset     = 0.0
);

  localparam real Period = 5000.0;
  localparam int  Timeout = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       dout;
  logic       en;
  logic       clka;
  logic       rst1;
  logic       rst2;
  logic [4:0] code;
  logic       guard;
  logic       fine;
  logic       pre;
  logic       dbit;
  logic       dtag;
  logic       busy;
  logic       swap;
  real        vbel = 0.0;
  real        vbeh = 0.0;

  // Core point: QA and QB at I and 5I
  real        vbe_a_low = 0.0;
  real        vbe_a_high = 0.0;
  real        vbe_b_low = 0.0;
  real        vbe_b_high = 0.0;

  ardenz_control control (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .dout  (dout),
    .en    (en),
    .clka  (clka),
    .rst1  (rst1),
    .rst2  (rst2),
    .code  (code),
    .guard (guard),
    .fine  (fine),
    .pre   (pre),
    .dbit  (dbit),
    .dtag  (dtag),
    .busy  (busy)
  );

  ardenz_model #(
    .Ratio1(Ratio1), .Ratio2(Ratio2), .Ratio4(Ratio4), .Ratio8(Ratio8), .Ratio16(Ratio16),
    .FeedbackRatio(FeedbackRatio), .GuardRatio(GuardRatio),
    .Gain1(Gain1), .Load1(Load1), .StepGain1(StepGain1), .Offset1(Offset1), .Leak1(Leak1),
    .Swing1(Swing1), .Reset1(Reset1),
    .Gain2(Gain2), .A2(A2), .Offset2(Offset2), .Swing2(Swing2), .Reset2(Reset2),
    .CmpOffset(CmpOffset)
  ) model (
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
    .dout  (dout),
    .swap  (swap)
  );

  // Sense switches of the core: state A (SWAP low) puts QA on VBEL and QB on VBEH
  always @* begin
    vbel = swap ? vbe_b_low : vbe_a_low;
    vbeh = swap ? vbe_a_high : vbe_b_high;
  end

  always #(Period / 2) clk = ~clk;

  // Log every decision the logic reads, in order
  string reads = "";
  always @(dtag) begin
    if (rst_n)
      reads = {reads, dbit ? "1" : "0"};
  end

  int    points;
  int    status;
  int    periods;
  int    input_file;
  string input_name;
  string label;

  initial begin
    if (!$value$plusargs("points=%s", input_name)) begin
      $display("ERROR: no +points=FILE");
      $fatal(1);
    end
    input_file = $fopen(input_name, "r");
    if (input_file == 0) begin
      $display("ERROR: cannot open %s", input_name);
      $fatal(1);
    end

    // Release reset away from any clock edge
    #(Period * 1.3);
    rst_n = 1'b1;

    // Convert each line (label, QA at I and 5I, QB at I and 5I) in turn
    points = 0;
    while ($fscanf(input_file, "%s %f %f %f %f\n", label, vbe_a_low, vbe_a_high, vbe_b_low, vbe_b_high) == 5) begin
      reads = "";
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      periods = 0;
      while (busy && periods < Timeout) begin
        @(negedge clk);
        periods++;
      end
      if (busy) begin
        $display("ERROR: conversion %s did not end", label);
        $fatal(1);
      end
      $display("conversion %s %s", label, reads);
      points++;
    end
    $fclose(input_file);
    $display("conversions = %0d", points);
    $finish;
  end

endmodule
