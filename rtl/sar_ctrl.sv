// SAR controller
`timescale 1ns / 1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       assist_en,
  input  logic       dec,
  input  logic [7:0] tdc,
  output logic       sample_en,
  output logic       cmp_en,
  output logic [9:0] dac_up,
  output logic [9:0] dac_dn,
  output logic [9:0] code,
  output logic       eoc,
  output logic [3:0] decisions,
  output logic       first_sign,
  output logic [3:0] first_tdc
);

  `include "skip_table.svh"

  localparam int CYCLES = 20;
  localparam int SAMPLE_CYCLES = 3;
  localparam int RESULT_CYCLE = 14;
  localparam int LAST_STEP = 10;

  // weight k in bits 8k+7:8k
  localparam logic [79:0] WEIGHTS = {8'd1, 8'd2, 8'd3, 8'd6, 8'd11, 8'd20, 8'd36, 8'd64, 8'd128, 8'd240};

  logic [4:0] cycle, cycle_next;
  logic [3:0] step, step_next;
  logic [3:0] used, used_next;
  logic       last_bit, last_bit_next;
  logic       held_sign, held_sign_next;
  logic [3:0] held_tdc, held_tdc_next;
  logic [9:0] up_next, dn_next;
  logic       cmp_en_next;

  logic [3:0] tdc_code;
  logic       sign;
  logic [3:0] skips;
  logic [8:0] total;

  // Decode the thermometer as its run of ones from T1. A bubble ends the run, which
  // reads the smaller code and so skips fewer weights.
  always_comb begin
    tdc_code = 4'd8;
    for (int k = 7; k >= 0; k--)
      if (!tdc[k]) tdc_code = 4'(k);
  end

  // Take +1 for code 8, where the comparator may not have decided
  assign sign = (tdc_code == 4'd8) ? 1'b1 : dec;
  assign skips = assist_en ? skip_count(step, tdc_code) : 4'd0;

  // Next conversion state
  always_comb begin
    cycle_next = (cycle == CYCLES - 1) ? 5'd0 : cycle + 5'd1;
    step_next = step;
    used_next = used;
    last_bit_next = last_bit;
    held_sign_next = held_sign;
    held_tdc_next = held_tdc;
    up_next = dac_up;
    dn_next = dac_dn;

    // A pending decision is captured at every edge while cmp_en is high
    if (cmp_en) begin
      for (int k = 0; k < LAST_STEP; k++) begin
        if (k == step) begin
          dn_next[k] = sign;
          up_next[k] = !sign;
        end else if (k > step && k <= step + skips) begin
          dn_next[k] = !sign;
          up_next[k] = sign;
        end
      end
      if (step == LAST_STEP)
        last_bit_next = sign;
      else if (step + skips >= LAST_STEP)
        last_bit_next = !sign;
      if (step == 4'd0) begin
        held_sign_next = dec;
        held_tdc_next = tdc_code;
      end
      step_next = step + skips + 4'd1;
      used_next = used + 4'd1;
    end

    cmp_en_next = (cycle_next == SAMPLE_CYCLES)
                  || (cmp_en && step_next <= LAST_STEP && cycle_next < RESULT_CYCLE);

    if (cycle_next == 5'd0) begin
      step_next = 4'd0;
      used_next = 4'd0;
      last_bit_next = 1'b0;
      up_next = '0;
      dn_next = '0;
    end
  end

  // Sum the weights that the result cycle will hold downwards. Every weight has been applied
  // by then, so 511 + sum(s_k W_k) + d11 equals twice this sum plus d11 and stays within 0 to 1023.
  always_comb begin
    total = '0;
    for (int k = 0; k < LAST_STEP; k++)
      if (dn_next[k]) total = total + WEIGHTS[8*k +: 8];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= 5'd0;
      step <= 4'd0;
      used <= 4'd0;
      last_bit <= 1'b0;
      held_sign <= 1'b0;
      held_tdc <= 4'd0;
      sample_en <= 1'b1;
      cmp_en <= 1'b0;
      dac_up <= '0;
      dac_dn <= '0;
      eoc <= 1'b0;
    end else begin
      cycle <= cycle_next;
      step <= step_next;
      used <= used_next;
      last_bit <= last_bit_next;
      held_sign <= held_sign_next;
      held_tdc <= held_tdc_next;
      sample_en <= (cycle_next < SAMPLE_CYCLES);
      cmp_en <= cmp_en_next;
      dac_up <= up_next;
      dac_dn <= dn_next;
      eoc <= (cycle_next == RESULT_CYCLE);
    end
  end

  // Load the result at the edge that raises eoc, from the state that edge loads, so that the
  // results change in the cycle in which eoc is high. Flops keep these paths timed on clk, at
  // about 2 uW of clock power against latches (OpenSTA on the routed netlist).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      decisions <= 4'd0;
      first_sign <= 1'b0;
      first_tdc <= 4'd0;
    end else if (cycle_next == RESULT_CYCLE) begin
      code <= {total, last_bit_next};
      decisions <= used_next;
      first_sign <= held_sign_next;
      first_tdc <= held_tdc_next;
    end
  end

endmodule
