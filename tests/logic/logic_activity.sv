// sar_ctrl activity run for power
// +record=FILE runs the controller against the behavioural model and writes each cycle's
// dec and tdc with every result. +replay=FILE drives the same sequence open loop, checks
// the results against the record, and dumps a VCD of the controller (+vcd=FILE).
`timescale 1ns / 1ps

module logic_activity;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic assist_en = 1'b1;
  logic dec = 1'b0;
  logic [7:0] tdc = 8'h00;
  wire sample_en, cmp_en, eoc, first_sign;
  wire [9:0] dac_up, dac_dn, code;
  wire [3:0] decisions, first_tdc;

  sar_ctrl dut (.*);

  always #250 clk = !clk;

  string record_file, replay_file, vcd_file;
  integer conversions = 200;
  integer seed = 7;
  integer fd;
  integer mismatches = 0;
  integer results = 0;
  bit replaying;
  real decision_sum = 0.0;

  // Behavioural converter, used only when recording
  logic model_clk = 1'b0;
  logic model_sample_en = 1'b1;
  logic model_cmp_en = 1'b0;
  logic [9:0] model_up = '0, model_dn = '0;
  wire model_dec;
  wire [7:0] model_tdc;

  model_wrapper model (.clk(model_clk), .sample_en(model_sample_en), .cmp_en(model_cmp_en),
                       .dac_up(model_up), .dac_dn(model_dn), .dec(model_dec), .tdc(model_tdc));

  always @* begin
    model_clk = replaying ? 1'b0 : clk;
    model_sample_en = replaying ? 1'b1 : sample_en;
    model_cmp_en = replaying ? 1'b0 : cmp_en;
    model_up = replaying ? '0 : dac_up;
    model_dn = replaying ? '0 : dac_dn;
  end

  initial begin
    replaying = $value$plusargs("replay=%s", replay_file);
    void'($value$plusargs("conversions=%d", conversions));
    if (!replaying && !$value$plusargs("record=%s", record_file)) begin
      $display("FAIL give +record=FILE or +replay=FILE");
      $display("0 passed, 1 failed");
      $finish;
    end
    model.noise_lsb = 0.31;
    model.tdc_error = 0.25;
    model.noise_seed = seed;
  end

  // Record: follow the model, write one line a cycle and one a result
  always @(posedge clk) if (!replaying) begin
    if (rst_n) $fdisplay(fd, "C %0d %02h", dec, tdc);
  end
  always @* if (!replaying) begin
    dec = model_dec;
    tdc = model_tdc;
  end
  always @(posedge eoc) begin
    #2;
    results++;
    decision_sum += decisions;
    if (!replaying) $fdisplay(fd, "R %03h %h", code, decisions);
  end

  // New uniform input for every conversion
  always @(posedge sample_en) if (!replaying)
    model.vin_lsb = ($urandom(seed) % 1000000) / 1000000.0 * 1030.0 - 515.0;

  // Replay: clear the TDC after each edge as the clock gate does
  always @(posedge clk) if (replaying) begin
    #5 tdc = 8'h00;
  end

  // Replay: apply each recorded cycle just before its capture edge
  string kind;
  integer value_a, value_b;
  always @(negedge clk) if (replaying && rst_n) begin
    #100;
    while (1) begin
      if ($fscanf(fd, "%s %h %h\n", kind, value_a, value_b) != 3) begin
        kind = "E";
        break;
      end
      if (kind == "C") begin
        dec = value_a[0];
        tdc = value_b[7:0];
        break;
      end
      if (code != value_a || decisions != value_b) begin
        mismatches++;
        $display("FAIL result %0d: code %0d decisions %0d, recorded %0d and %0d",
                 results, code, decisions, value_a, value_b);
      end
    end
  end

  initial begin
    #1;
    if (replaying) begin
      fd = $fopen(replay_file, "r");
      if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "build/flow/sar_ctrl_activity.vcd";
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end else begin
      fd = $fopen(record_file, "w");
    end
    if (fd == 0) begin
      $display("FAIL cannot open the record");
      $display("0 passed, 1 failed");
      $finish;
    end
    // Release reset between edges, so that the first recorded edge is the first replayed one
    #899 rst_n = 1'b1;
    wait (results == conversions);
    #1000;
    $display("%0d conversions, mean decisions %.2f", results, decision_sum / results);
    $fclose(fd);
    if (replaying)
      $display("%0d passed, %0d failed", results - mismatches, mismatches);
    $finish;
  end

endmodule

module model_wrapper (
  input logic clk,
  input logic sample_en,
  input logic cmp_en,
  input logic [9:0] dac_up,
  input logic [9:0] dac_dn,
  output logic dec,
  output logic [7:0] tdc
);
  initial begin
    dec = 1'b0;
    tdc = 8'h00;
  end

  // Residue, comparator and TDC without offsets or thresholds of their own
  function automatic int model_weight(input int k);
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
      default: return 1;
    endcase
  endfunction

  real vin_lsb = 0.0;
  real held_lsb = 0.0;
  real tdc_error = 0.0;
  real noise_lsb = 0.0;
  real undecided_lsb = 1.0e-6;
  integer noise_seed = 1;

  function automatic real model_residue();
    real r;
    r = held_lsb;
    for (int k = 0; k < 10; k++) begin
      if (dac_dn[k]) r = r - model_weight(k);
      if (dac_up[k]) r = r + model_weight(k);
    end
    return r;
  endfunction

  function automatic logic [7:0] model_thermometer(input real magnitude);
    logic [7:0] t;
    for (int k = 1; k <= 8; k++)
      t[k-1] = magnitude < 32.0 * $pow(2.0, tdc_error - (k - 1));
    return t;
  endfunction

  // Sample at the falling edge of sample_en
  always @(negedge sample_en) held_lsb = vin_lsb;

  // Decide in the low phase; an undecided comparator keeps its last sign
  always @(negedge clk) begin
    real r;
    if (cmp_en) begin
      r = model_residue();
      if (noise_lsb > 0.0) r = r + noise_lsb * $dist_normal(noise_seed, 0, 100000) / 100000.0;
      #100;
      if (r > undecided_lsb || r < -undecided_lsb) begin
        dec = (r > 0.0);
        tdc = model_thermometer(r < 0.0 ? -r : r);
      end else begin
        tdc = 8'hff;
      end
    end
  end

  // Clear the TDC a few ns after each rising edge, as the clock gate does
  always @(posedge clk) begin
    #5 tdc = 8'h00;
  end

endmodule
