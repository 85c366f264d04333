// Behavioural residue, comparator and TDC for the controller benches
// Included inside a bench module that declares clk, sample_en, cmp_en, dac_up, dac_dn, dec and tdc.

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
