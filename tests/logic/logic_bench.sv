// sar_ctrl testbench on the real-number model
`timescale 1ns / 1ps

module logic_bench;

  localparam real VTOP_LSB = 35.2;
  localparam int GUARD_CODES = 1;
  localparam int STEPS = 11;
  localparam real SETTLED = 1e-6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic assist_en = 1'b0;
  logic [5:0] trim_cmp = 6'd0;
  logic [3:0] trim_tdc = 4'd0;
  real vin = 0.0;
  wire [9:0] code;
  wire eoc, first_sign;
  wire [3:0] decisions, first_tdc;

  sar_adc_model dut (.clk, .rst_n, .assist_en, .trim_cmp, .trim_tdc, .vin, .code, .eoc,
                     .decisions, .first_sign, .first_tdc);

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

  // Return the controller's weight k
  function automatic int design_weight(input int k);
    case (k)
      0: return 240;
      1: return 128;
      2: return 64;
      3: return 36;
      4: return 20;
      5: return 11;
      6: return 6;
      7: return 3;
      8: return 2;
      9: return 1;
      default: return 0;
    endcase
  endfunction

  // Read the parameters from the model's own file
  string parameters;
  real tracking_gain = 0.0, unit_step_mv = 0.0, offset_mv = 0.0, trim_step_mv = 0.0, offset_trim = 0.0;
  real weight[10];
  real pedestal_sum = 0.0;
  int noise_on = 1;
  int weights_read = 0;
  real lsb_per_volt, offset_lsb;

  task automatic read_parameters();
    int fd, index;
    string name;
    real value;
    if (!$value$plusargs("parameters=%s", parameters)) begin
      check(1'b0, "no +parameters=FILE given");
      return;
    end
    fd = $fopen(parameters, "r");
    if (fd == 0) begin
      check(1'b0, $sformatf("cannot read %s", parameters));
      return;
    end
    while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
      if (name == "tracking_gain") tracking_gain = value;
      else if (name == "unit_step_mv") unit_step_mv = value;
      else if (name == "offset_mv") offset_mv = value;
      else if (name == "trim_step_mv") trim_step_mv = value;
      else if (name == "offset_trim") offset_trim = value;
      else if (name == "noise_on") noise_on = int'(value);
      else if ($sscanf(name, "weight_%d", index) == 1 && index >= 0 && index < 10) begin
        weight[index] = value;
        weights_read++;
      end else if ($sscanf(name, "pedestal_mv_%d", index) == 1)
        pedestal_sum += (value < 0.0) ? -value : value;
    end
    $fclose(fd);
    lsb_per_volt = tracking_gain * 1e3 / unit_step_mv;
    offset_lsb = (offset_mv - (real'($signed(trim_cmp)) - offset_trim) * trim_step_mv) / unit_step_mv;
    $display("parameters %s: %.3f LSB/V, offset %.3f LSB, noise_on %0d",
             parameters, lsb_per_volt, offset_lsb, noise_on);
    check(weights_read == 10 && unit_step_mv > 0.0, "parameter file lacks weights or the unit step");
    check(noise_on == 0 && pedestal_sum == 0.0 && offset_lsb == 0.0,
          "parameter file is not ideal: noise, pedestal or offset present");
  endtask

  // Decide as an ideal comparator, reading TDC code 8 (below Vtop/2^7) as +1
  function automatic bit reads_positive(input real residue);
    return residue >= 0.0 || -residue < VTOP_LSB / 2.0 ** 7;
  endfunction

  // Take eleven plain decisions on the residue that the input leaves
  function automatic int ideal_code(input real volts);
    real residue;
    int total;
    residue = volts * lsb_per_volt - offset_lsb;
    total = 511;
    for (int k = 0; k < 10; k++) begin
      if (reads_positive(residue)) begin
        total += design_weight(k);
        residue -= weight[k];
      end else begin
        total -= design_weight(k);
        residue += weight[k];
      end
    end
    total += reads_positive(residue);
    return (total < 0) ? 0 : (total > 1023) ? 1023 : total;
  endfunction

  // Count the weights set without a comparison after a step and its TDC code. They follow
  // while the weight less the ones after it is at least Vtop/2^(code-2), as the README gives
  // the rule, with the eleventh decision as a weight of zero.
  function automatic int rule_skips(input int step, input int tdc_code);
    real bound, remaining;
    int count;
    if (tdc_code <= GUARD_CODES || step >= 10) return 0;
    bound = VTOP_LSB / 2.0 ** (tdc_code - 1 - GUARD_CODES);
    remaining = design_weight(step);
    count = 0;
    for (int following = step + 1; following < STEPS; following++) begin
      if (remaining < bound) break;
      count++;
      remaining -= design_weight(following);
    end
    return count;
  endfunction

  // Decode the thermometer as its run of ones from T1
  function automatic int thermometer_code(input logic [7:0] t);
    int value = 8;
    for (int k = 7; k >= 0; k--)
      if (!t[k]) value = k;
    return value;
  endfunction

  // Monitor every decision
  int expected_step = 0;
  int frame_decisions = 0;
  int implied_last = -1;
  int monitored = 0;
  int step_errors = 0;
  int sign_errors = 0;
  int tdc_errors = 0;
  int skip_errors = 0;
  int skip_checks = 0;
  int residue_errors = 0;
  int count_errors = 0;

  // Restart the walk with each frame and at reset
  always @(posedge dut.sample_en) begin
    expected_step = 0;
    frame_decisions = 0;
    implied_last = -1;
  end

  always @(negedge rst_n) begin
    expected_step = 0;
    frame_decisions = 0;
    implied_last = -1;
  end

  always @(posedge clk) begin
    int step, tdc_code, skips, last_index;
    bit sign;
    real residue, walk, magnitude;
    logic [9:0] up_before, dn_before, fresh, wanted;
    if (rst_n && dut.cmp_en) begin
      // Capture what the controller sees at this edge
      tdc_code = thermometer_code(dut.tdc);
      sign = (tdc_code == 8) ? 1'b1 : dut.dec;
      residue = dut.residue_lsb;
      magnitude = (residue < 0.0) ? -residue : residue;
      up_before = dut.dac_up;
      dn_before = dut.dac_dn;
      step = 10;
      for (int k = 9; k >= 0; k--)
        if (!up_before[k] && !dn_before[k]) step = k;
      if (step != expected_step) begin
        step_errors++;
        if (step_errors <= 5) $display("FAIL decision at step %0d, expected step %0d", step, expected_step);
      end
      // a residue on a threshold itself may read either code
      if ((tdc_code < 8 && magnitude < VTOP_LSB / 2.0 ** tdc_code - 1e-9)
          || (tdc_code > 0 && magnitude >= VTOP_LSB / 2.0 ** (tdc_code - 1) + 1e-9))
        tdc_errors++;
      if (sign != reads_positive(residue)) sign_errors++;
      skips = assist_en ? rule_skips(step, tdc_code) : 0;

      // Compare the weights applied at this edge with the binary search on the model's residue
      #1;
      fresh = (dut.dac_up | dut.dac_dn) & ~(up_before | dn_before);
      wanted = '0;
      walk = residue;
      last_index = (step + skips > 9) ? 9 : step + skips;
      for (int k = step; k <= last_index; k++) begin
        wanted[k] = 1'b1;
        if (k > step) begin
          skip_checks++;
          if (dut.dac_dn[k] != reads_positive(walk)) begin
            skip_errors++;
            if (skip_errors <= 5)
              $display("FAIL weight %0d set to %0d without a comparison at residue %.3f LSB (step %0d, code %0d)",
                       k, dut.dac_dn[k], walk, step, tdc_code);
          end
        end else if (dut.dac_dn[k] != sign) sign_errors++;
        if (dut.dac_up[k] == dut.dac_dn[k]) sign_errors++;
        walk -= dut.dac_dn[k] ? weight[k] : -weight[k];
      end
      if (fresh != wanted) begin
        skip_errors++;
        if (skip_errors <= 5)
          $display("FAIL step %0d code %0d set weights %b, the rule gives %b", step, tdc_code, fresh, wanted);
      end
      if (step + skips >= 10) implied_last = (step == 10) ? sign : reads_positive(walk);
      if (step < 10 && step + skips >= 10) skip_checks++;
      if (walk - dut.residue_lsb > SETTLED || dut.residue_lsb - walk > SETTLED) residue_errors++;
      expected_step = step + skips + 1;
      frame_decisions++;
      monitored++;
    end
  end

  // Check the decision count and the last bit at each result
  always @(posedge eoc) begin
    #1;
    if (decisions != frame_decisions || expected_step < STEPS) begin
      count_errors++;
      if (count_errors <= 5)
        $display("FAIL %0d decisions reported, %0d seen, the rule at step %0d of 11",
                 decisions, frame_decisions, expected_step);
    end
    if (implied_last < 0 || code[0] != implied_last[0]) skip_errors++;
  end

  // Check the sequence at every rising edge
  integer cycle = -1;
  integer enabled_cycles = 0;
  integer sequence_errors = 0;
  logic sampled_before = 1'b1;
  always @(posedge clk) begin
    #1;
    if (!rst_n) begin
      cycle = -1;
      sampled_before = 1'b1;
    end else begin
      // Count from the first frame that starts after a reset
      if (dut.sample_en && !sampled_before) cycle = 0;
      else if (cycle >= 0) cycle = cycle + 1;
      sampled_before = dut.sample_en;
      if (cycle >= 0) begin
        if (dut.sample_en !== (cycle <= 2)) sequence_errors++;
        if (eoc !== (cycle == 14)) sequence_errors++;
        if (dut.sample_en && (dut.dac_up != 0 || dut.dac_dn != 0 || dut.cmp_en)) sequence_errors++;
        if ((dut.dac_up & dut.dac_dn) != 0) sequence_errors++;
        if (cycle == 3 && !dut.cmp_en) sequence_errors++;
        if (cycle >= 14 && dut.cmp_en) sequence_errors++;
        if (cycle == 3) enabled_cycles = 0;
        if (dut.cmp_en) enabled_cycles++;
        if (cycle == 14 && decisions != enabled_cycles) sequence_errors++;
      end
    end
  end

  // Convert one input, set while the frame tracks
  task automatic convert(input real volts, input bit assist, output int result, output int used);
    @(posedge dut.sample_en);
    vin = volts;
    assist_en = assist;
    @(posedge eoc);
    #2;
    result = code;
    used = decisions;
  endtask

  // Convert an input given in LSB at the residue and compare it with a known code
  task automatic known_code(input real residue_lsb, input int expected, input bit assist);
    int result, used, reference;
    reference = ideal_code(residue_lsb / lsb_per_volt);
    convert(residue_lsb / lsb_per_volt, assist, result, used);
    $display("%8.2f LSB assist %0d: code %0d, %0d decisions, ideal %0d", residue_lsb, assist, result,
             used, reference);
    check(reference == expected, $sformatf("%.2f LSB: ideal code %0d, expected %0d", residue_lsb,
                                           reference, expected));
    check(result == expected, $sformatf("%.2f LSB assist %0d gave %0d, expected %0d", residue_lsb,
                                        assist, result, expected));
  endtask

  int result, used, result_off, used_off, expected;
  int code_errors, spread_errors, full_errors, reset_errors, points;
  real volts, sum_on, sum_off;
  real volts_beyond[8] = '{1.0, -1.0, 1.05, -1.05, 1.25, -1.25, 2.0, -2.0};

  initial begin
    read_parameters();
    #1000 rst_n = 1'b1;

    // Convert the review's inputs and a few more in both modes

    $display("known inputs");
    for (int assist = 0; assist < 2; assist++) begin
      known_code(0.3, 512, assist);
      known_code(1.7, 513, assist);
      known_code(-0.7, 511, assist);
      known_code(-10.4, 501, assist);
      known_code(100.45, 612, assist);
      known_code(-250.6, 261, assist);
      known_code(-600.0, 0, assist);
      known_code(700.0, 1023, assist);
    end

    // Sweep the range, each input with the assist off and then on
    $display("sweep with the assist off and on");
    code_errors = 0;
    spread_errors = 0;
    full_errors = 0;
    sum_on = 0.0;
    sum_off = 0.0;
    points = 120;
    for (int n = 0; n < points; n++) begin
      volts = (-515.0 + 1030.0 * (n + 0.37) / points) / lsb_per_volt;
      expected = ideal_code(volts);
      convert(volts, 1'b0, result_off, used_off);
      convert(volts, 1'b1, result, used);
      sum_off += used_off;
      sum_on += used;
      if (result_off != expected || result != expected) begin
        code_errors++;
        if (code_errors <= 5)
          $display("FAIL %.4f V: codes %0d off, %0d on, ideal %0d", volts, result_off, result, expected);
      end
      if (result - result_off > 1 || result_off - result > 1) spread_errors++;
      if (used_off != STEPS) full_errors++;
    end
    $display("mean decisions %.2f on, %.2f off, over %0d inputs", sum_on / points, sum_off / points, points);
    check(code_errors == 0, $sformatf("%0d sweep inputs missed the ideal code", code_errors));
    check(spread_errors == 0, $sformatf("%0d inputs differ by more than 1 LSB between the modes", spread_errors));
    check(full_errors == 0, $sformatf("%0d conversions with the assist off used fewer than eleven decisions", full_errors));
    check(sum_on < sum_off, "the assist did not reduce the mean decisions");

    // Convert beyond full scale, where an end code must hold
    $display("inputs beyond full scale");
    full_errors = 0;
    foreach (volts_beyond[index]) begin
      for (int assist = 0; assist < 2; assist++) begin
        convert(volts_beyond[index], assist, result, used);
        expected = (volts_beyond[index] > 0.0) ? 1023 : 0;
        if (result != expected) begin
          full_errors++;
          $display("FAIL %.3f V assist %0d gave %0d", volts_beyond[index], assist, result);
        end
      end
    end
    check(full_errors == 0, $sformatf("%0d inputs beyond full scale did not read an end code", full_errors));

    // Reset during the fourth decision of a frame, then convert twice
    $display("reset in the middle of a frame");
    convert(300.2 / lsb_per_volt, 1'b1, result, used);
    @(posedge dut.sample_en);
    vin = -123.6 / lsb_per_volt;
    assist_en = 1'b1;
    @(posedge dut.cmp_en);
    repeat (3) @(posedge clk);
    #120 rst_n = 1'b0;
    reset_errors = 0;
    repeat (8) begin
      #137;
      if (code !== 10'd0 || eoc !== 1'b0 || decisions !== 4'd0 || first_sign !== 1'b0
          || first_tdc !== 4'd0 || dut.sample_en !== 1'b1 || dut.cmp_en !== 1'b0
          || dut.dac_up !== 10'd0 || dut.dac_dn !== 10'd0)
        reset_errors++;
    end
    check(reset_errors == 0, $sformatf("outputs left their reset values %0d times while RST_N was low",
                                       reset_errors));
    vin = 57.3 / lsb_per_volt;
    rst_n = 1'b1;
    @(posedge eoc);
    #2;
    expected = ideal_code(vin);
    $display("first conversion after reset: code %0d, %0d decisions, ideal %0d", code, decisions, expected);
    check(code == expected, $sformatf("first conversion after reset gave %0d, ideal %0d", code, expected));
    convert(-57.3 / lsb_per_volt, 1'b1, result, used);
    check(result == ideal_code(-57.3 / lsb_per_volt), $sformatf("second conversion after reset gave %0d", result));

    // Tally the monitors
    $display("%0d decisions monitored, %0d weights set without a comparison", monitored, skip_checks);
    check(monitored > 1000 && skip_checks > 100, "too few decisions monitored");
    check(step_errors == 0, $sformatf("%0d decisions at an unexpected step", step_errors));
    check(sign_errors == 0, $sformatf("%0d compared weights against the comparator", sign_errors));
    check(tdc_errors == 0, $sformatf("%0d TDC codes off the residue's octave", tdc_errors));
    check(skip_errors == 0, $sformatf("%0d weights set without a comparison against the binary search or the rule",
                                      skip_errors));
    check(residue_errors == 0, $sformatf("%0d residues off the applied weights", residue_errors));
    check(count_errors == 0, $sformatf("%0d conversions with a decision count off the rule", count_errors));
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
