// sar_ctrl self-checking testbench
`timescale 1ns / 1ps

module logic_bench;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic assist_en = 1'b0;
  logic dec = 1'b0;
  logic [7:0] tdc = 8'h00;
  wire sample_en, cmp_en, eoc, first_sign;
  wire [9:0] dac_up, dac_dn, code;
  wire [3:0] decisions, first_tdc;

  sar_ctrl dut (.*);

  `include "logic_model.sv"

  always #250 clk = !clk;

  integer passed = 0;
  integer failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // Sequence checks at every rising edge
  integer cycle = -1;
  integer enabled_cycles = 0;
  integer sequence_errors = 0;
  logic sampled_before = 1'b1;
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      // Start counting at the first conversion that begins after reset
      if (sample_en && !sampled_before) cycle = 0;
      else if (cycle >= 0) cycle = cycle + 1;
      sampled_before = sample_en;
      if (cycle >= 0) begin
        if (sample_en !== (cycle <= 2)) sequence_errors++;
        if (eoc !== (cycle == 14)) sequence_errors++;
        if (sample_en && (dac_up != 0 || dac_dn != 0 || cmp_en)) sequence_errors++;
        if ((dac_up & dac_dn) != 0) sequence_errors++;
        if (cycle == 3 && !cmp_en) sequence_errors++;
        if (cycle >= 14 && cmp_en) sequence_errors++;
        if (cycle == 3) enabled_cycles = 0;
        if (cmp_en) enabled_cycles++;
        if (cycle == 14 && decisions != enabled_cycles) sequence_errors++;
      end
    end
  end

  // Convert one input and return the code and decisions
  task automatic convert(input real vin, input bit assist, output int result, output int used);
    @(posedge sample_en);
    vin_lsb = vin;
    assist_en = assist;
    @(posedge eoc);
    #2;
    result = code;
    used = decisions;
  endtask

  int result, used, reference, used_off;
  int expected;
  real vin;
  real sum_on, sum_off;
  int mismatches;
  int errors;
  int points;

  initial begin
    #1000 rst_n = 1'b1;

    // Known inputs, both modes
    for (int assist = 0; assist < 2; assist++) begin
      convert(0.3, assist, result, used);
      check(result == 512, $sformatf("+0.3 LSB assist %0d gave %0d", assist, result));
      check(first_sign == 1'b1, "+0.3 LSB first sign");
      check(first_tdc == 4'd7, $sformatf("+0.3 LSB first TDC code %0d", first_tdc));
      convert(1.7, assist, result, used);
      check(result == 513, $sformatf("+1.7 LSB assist %0d gave %0d", assist, result));
      convert(-600.0, assist, result, used);
      check(result == 0, $sformatf("-600 LSB assist %0d gave %0d", assist, result));
      check(first_sign == 1'b0 && first_tdc == 4'd0, "-600 LSB first sign and TDC code");
      convert(700.0, assist, result, used);
      check(result == 1023, $sformatf("+700 LSB assist %0d gave %0d", assist, result));
      convert(-10.4, assist, result, used);
      check(result == 501, $sformatf("-10.4 LSB assist %0d gave %0d", assist, result));
      check(first_sign == 1'b0 && first_tdc == 4'd2, $sformatf("-10.4 LSB first TDC code %0d", first_tdc));
    end

    // Sweep with assist off and on, for three TDC reading errors
    for (int setting = 0; setting < 3; setting++) begin
      tdc_error = (setting == 0) ? 0.0 : (setting == 1) ? 0.25 : -0.5;
      sum_on = 0.0;
      sum_off = 0.0;
      mismatches = 0;
      errors = 0;
      points = 160;
      for (int n = 0; n < points; n++) begin
        vin = -515.0 + 1030.0 * (n + 0.37) / points;
        // Code 8 takes +1, which moves the threshold of the last decisions to -T8
        expected = $floor(vin + 0.25 * $pow(2.0, tdc_error)) + 512;
        if (expected < 0) expected = 0;
        if (expected > 1023) expected = 1023;
        convert(vin, 1'b0, reference, used_off);
        convert(vin, 1'b1, result, used);
        sum_off += used_off;
        sum_on += used;
        if (reference != expected) errors++;
        if (result != reference) mismatches++;
      end
      $display("tdc error %+.2f codes: mean decisions %.2f on, %.2f off", tdc_error, sum_on / points, sum_off / points);
      check(errors == 0, $sformatf("assist off missed the ideal code %0d times", errors));
      check(mismatches == 0, $sformatf("assist on differed from off %0d times", mismatches));
      check(sum_off == 11.0 * points, "assist off used eleven decisions");
      check(sum_on < sum_off, "assist on used fewer decisions");
    end

    // Noisy comparator, within the redundancy
    tdc_error = 0.25;
    noise_lsb = 0.31;
    mismatches = 0;
    sum_on = 0.0;
    points = 200;
    for (int n = 0; n < points; n++) begin
      vin = -505.0 + 1010.0 * (n + 0.61) / points;
      expected = $floor(vin + 0.25 * $pow(2.0, tdc_error)) + 512;
      convert(vin, 1'b1, result, used);
      sum_on += used;
      if (result - expected > 2 || expected - result > 2) mismatches++;
    end
    $display("noise 0.31 LSB, tdc error +0.25: mean decisions %.2f", sum_on / points);
    check(mismatches == 0, $sformatf("noisy conversions off by more than 2 codes %0d times", mismatches));
    noise_lsb = 0.0;

    check(sequence_errors == 0, $sformatf("%0d sequence errors", sequence_errors));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100ms;
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
