// Model testbench: one conversion a line of inputs
`timescale 1ns / 1ps

module model_bench;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic assist_en;
  logic [5:0] trim_cmp;
  logic [3:0] trim_tdc;
  real vin;
  wire [9:0] code;
  wire eoc, first_sign;
  wire [3:0] decisions, first_tdc;

  sar_adc_model dut (.clk, .rst_n, .assist_en, .trim_cmp, .trim_tdc, .vin, .code, .eoc,
                     .decisions, .first_sign, .first_tdc);

  // 2 MHz conversion clock
  always #250 clk = !clk;

  string inputs, results;
  integer source, sink, count, trim, assist;
  real value;

  // Read the pins and the first input, then release reset between clock edges
  initial begin
    if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("results=%s", results))
      $fatal(1, "model_bench: +inputs=FILE and +results=FILE are needed");
    if (!$value$plusargs("trim_cmp=%d", trim)) trim = 0;
    trim_cmp = 6'(trim);
    if (!$value$plusargs("trim_tdc=%d", trim)) trim = 0;
    trim_tdc = 4'(trim);
    if (!$value$plusargs("assist=%d", assist)) assist = 1;
    assist_en = assist != 0;
    source = $fopen(inputs, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0) $fatal(1, "model_bench: cannot open %s or %s", inputs, results);
    count = 0;
    if ($fscanf(source, "%f\n", value) != 1) $fatal(1, "model_bench: %s holds no input", inputs);
    vin = value;
    #600 rst_n = 1'b1;
  end

  // Write each result and set the next input before its sampling edge
  always @(posedge eoc) begin
    #10;
    $fdisplay(sink, "%0d %0d %0d %0d", code, decisions, first_sign, first_tdc);
    count = count + 1;
    if ($fscanf(source, "%f\n", value) != 1) begin
      $fclose(sink);
      $display("model_bench: %0d conversions", count);
      $finish;
    end
    vin = value;
  end

endmodule
