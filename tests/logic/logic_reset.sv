// sar_ctrl reset test
`timescale 1ns / 1ps

module logic_reset;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic assist_en = 1'bx;
  logic dec = 1'bx;
  logic [7:0] tdc = 8'hxx;
  wire sample_en, cmp_en, eoc, first_sign;
  wire [9:0] dac_up, dac_dn, code;
  wire [3:0] decisions, first_tdc;

  sar_ctrl dut (.*);

  always #250 clk = !clk;

  // Drive random comparator and TDC levels in each low phase once reset is released,
  // bubbles included, and clear the TDC after each rising edge as the clock gate does
  bit driving = 1'b0;
  always @(negedge clk) if (driving) begin
    #100;
    dec = $urandom;
    tdc = $urandom;
  end
  always @(posedge clk) if (driving) begin
    #5 tdc = 8'h00;
  end

  wire [45:0] outputs = {sample_en, cmp_en, dac_up, dac_dn, code, eoc, decisions, first_sign, first_tdc};

  function automatic int unknown_bits(input logic [45:0] value);
    int count = 0;
    for (int k = 0; k < 46; k++)
      if ($isunknown(value[k])) count++;
    return count;
  endfunction

  int worst_in_reset = 0;
  int worst_after = 0;
  int checks = 0;
  int passed = 0;
  int failed = 0;

  initial begin
    // Assert reset from power-up with unknown inputs and a running clock
    #1 rst_n = 1'b0;
    repeat (8) begin
      #137;
      worst_in_reset = (unknown_bits(outputs) > worst_in_reset) ? unknown_bits(outputs) : worst_in_reset;
    end
    $display("unknown outputs in reset = %0d", worst_in_reset);
    if (worst_in_reset == 0) passed++; else failed++;

    // Release with known inputs and run two conversions
    assist_en = 1'b1;
    dec = 1'b0;
    tdc = 8'h00;
    driving = 1'b1;
    #13 rst_n = 1'b1;
    repeat (45) begin
      @(posedge clk);
      #1;
      checks++;
      if (unknown_bits(outputs) > worst_after) worst_after = unknown_bits(outputs);
    end

    // Reset in the middle of a conversion
    @(posedge cmp_en);
    #600 rst_n = 1'b0;
    #3;
    if (unknown_bits(outputs) > worst_after) worst_after = unknown_bits(outputs);
    if (!(sample_en && !cmp_en && dac_up == 0 && dac_dn == 0 && !eoc)) begin
      $display("FAIL reset mid-conversion left the DAC or enables set");
      failed++;
    end else passed++;
    #1000 rst_n = 1'b1;
    repeat (25) begin
      @(posedge clk);
      #1;
      checks++;
      if (unknown_bits(outputs) > worst_after) worst_after = unknown_bits(outputs);
    end

    $display("unknown outputs after reset = %0d (%0d edges checked)", worst_after, checks);
    if (worst_after == 0) passed++; else failed++;
    $display("unknown outputs = %0d", worst_in_reset + worst_after);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
