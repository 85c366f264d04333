// Time-assisted SAR ADC, real-number model
`timescale 1ns / 1ps

module sar_adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       assist_en,
  input  logic [5:0] trim_cmp,
  input  logic [3:0] trim_tdc,
  input  real        vin,
  output logic [9:0] code,
  output logic       eoc,
  output logic [3:0] decisions,
  output logic       first_sign,
  output logic [3:0] first_tdc
);

  localparam int WEIGHTS = 10;
  localparam int UNITS = 512;
  localparam int TABLE = 32;
  localparam real BOLTZMANN = 1.380649e-23;

  // controller, as synthesised
  logic       sample_en, cmp_en, dec;
  logic [7:0] tdc;
  logic [9:0] dac_up, dac_dn;

  sar_ctrl controller (.clk, .rst_n, .assist_en, .dec, .tdc, .sample_en, .cmp_en, .dac_up,
                       .dac_dn, .code, .eoc, .decisions, .first_sign, .first_tdc);

  // block parameters, from the characterisation at this corner
  real unit_step_mv, tracking_gain, unit_cap_ff, top_cap_ff, tracking_units, temp_c;
  real weight_nominal[WEIGHTS], weight[WEIGHTS];
  real unit_sigma;
  int  pedestal_points;
  real pedestal_input_v[TABLE], pedestal_mv[TABLE];
  real noise_mv, offset_mv, trim_step_mv, offset_trim;
  int  delay_points;
  real delay_lsb[TABLE], delay_positive_ns[TABLE], delay_negative_ns[TABLE];
  real replica_ns, threshold_ns, tdc_step_ns, tdc_trim_ns, threshold_trim;
  real window_ns;
  int  noise_on;
  int  seed;
  string parameters;

  // sampled top-plate charge, in DAC LSB
  real held_lsb;
  real residue_lsb;

  // Read one "name value" line a parameter
  task automatic load(input string path);
    int fd, status, index;
    string name, line;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot read %s", path);
    pedestal_points = 0;
    delay_points = 0;
    unit_sigma = 0.0;
    noise_on = 1;
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      if (status == 0 || line.len() <= 1 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "model: cannot read the line '%s' of %s", line, path);
      if (name == "unit_step_mv") unit_step_mv = value;
      else if (name == "tracking_gain") tracking_gain = value;
      else if (name == "unit_cap_ff") unit_cap_ff = value;
      else if (name == "top_cap_ff") top_cap_ff = value;
      else if (name == "tracking_units") tracking_units = value;
      else if (name == "temp_c") temp_c = value;
      else if (name == "unit_sigma") unit_sigma = value;
      else if (name == "noise_mv") noise_mv = value;
      else if (name == "offset_mv") offset_mv = value;
      else if (name == "trim_step_mv") trim_step_mv = value;
      else if (name == "offset_trim") offset_trim = value;
      else if (name == "replica_ns") replica_ns = value;
      else if (name == "threshold_ns") threshold_ns = value;
      else if (name == "tdc_step_ns") tdc_step_ns = value;
      else if (name == "tdc_trim_ns") tdc_trim_ns = value;
      else if (name == "threshold_trim") threshold_trim = value;
      else if (name == "window_ns") window_ns = value;
      else if (name == "noise_on") noise_on = int'(value);
      else begin
        if ($sscanf(name, "weight_%d", index) == 1 && index >= 0 && index < WEIGHTS)
          weight_nominal[index] = value;
        else if ($sscanf(name, "pedestal_input_v_%d", index) == 1 && index < TABLE) begin
          pedestal_input_v[index] = value;
          if (index + 1 > pedestal_points) pedestal_points = index + 1;
        end else if ($sscanf(name, "pedestal_mv_%d", index) == 1 && index < TABLE)
          pedestal_mv[index] = value;
        else if ($sscanf(name, "delay_lsb_%d", index) == 1 && index < TABLE) begin
          delay_lsb[index] = value;
          if (index + 1 > delay_points) delay_points = index + 1;
        end else if ($sscanf(name, "delay_positive_ns_%d", index) == 1 && index < TABLE)
          delay_positive_ns[index] = value;
        else if ($sscanf(name, "delay_negative_ns_%d", index) == 1 && index < TABLE)
          delay_negative_ns[index] = value;
        else
          $fatal(1, "model: unknown parameter %s in %s", name, path);
      end
    end
    $fclose(fd);
    if (pedestal_points < 2 || delay_points < 2 || unit_step_mv <= 0.0 || tdc_step_ns <= 0.0)
      $fatal(1, "model: %s lacks the array, pedestal, delay or TDC parameters", path);
  endtask

  // Uniform draw in (0, 1) from a xorshift generator, the same in every simulator
  logic [63:0] state;
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state[63:11]) + 0.5) / 9007199254740992.0;
  endfunction

  // Standard normal draw, Box-Muller
  function automatic real normal();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // Sampled pedestal against input, linear between the simulated inputs
  function automatic real pedestal(input real volts);
    if (volts <= pedestal_input_v[0]) return pedestal_mv[0];
    for (int k = 1; k < pedestal_points; k++)
      if (volts <= pedestal_input_v[k])
        return pedestal_mv[k - 1] + (pedestal_mv[k] - pedestal_mv[k - 1])
               * (volts - pedestal_input_v[k - 1]) / (pedestal_input_v[k] - pedestal_input_v[k - 1]);
    return pedestal_mv[pedestal_points - 1];
  endfunction

  // Decision time against overdrive, interpolated in log2 of the overdrive. Below the smallest
  // point the regeneration goes on at the slope of the two smallest points.
  function automatic real decision_ns(input real overdrive_lsb, input bit positive);
    real x, x0, x1, y0, y1;
    int k;
    x = $ln(overdrive_lsb > 1e-9 ? overdrive_lsb : 1e-9) / $ln(2.0);
    k = 1;
    while (k < delay_points - 1 && x > $ln(delay_lsb[k]) / $ln(2.0)) k++;
    x0 = $ln(delay_lsb[k - 1]) / $ln(2.0);
    x1 = $ln(delay_lsb[k]) / $ln(2.0);
    y0 = positive ? delay_positive_ns[k - 1] : delay_negative_ns[k - 1];
    y1 = positive ? delay_positive_ns[k] : delay_negative_ns[k];
    if (x > x1) return y1;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Draw each unit of each weight from the kit's matching, where the simulation did not
  task automatic draw_weights();
    for (int k = 0; k < WEIGHTS; k++) begin
      int units;
      weight[k] = weight_nominal[k];
      units = int'(weight_nominal[k] + 0.5);
      if (unit_sigma > 0.0)
        for (int u = 0; u < units; u++)
          weight[k] += unit_sigma * normal() * weight_nominal[k] / units;
    end
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "model_parameters.txt";
    state = 64'h9e3779b97f4a7c15 ^ 64'(seed) * 64'hbf58476d1ce4e5b9;
    if (state == 0) state = 1;
    load(parameters);
    draw_weights();

    // Restart the noise from a seed of its own, so that a die keeps its weights across runs
    if ($value$plusargs("noise_seed=%d", seed)) begin
      state = 64'h2545f4914f6cdd1d ^ 64'(seed) * 64'hbf58476d1ce4e5b9;
      if (state == 0) state = 1;
    end
    held_lsb = 0.0;
    dec = 1'b0;
    tdc = 8'h00;
  end

  // Top-plate noise at the sampling instant: kT/C of each top plate, and the tracking units'
  // bottom-plate kT/C, which is frozen into the top-plate charge when they return to VCM
  function automatic real sampling_noise_lsb();
    real kelvin, top, bottom, tracking;
    kelvin = temp_c + 273.15;
    top = BOLTZMANN * kelvin / (top_cap_ff * 1e-15);
    tracking = tracking_units * unit_cap_ff;
    bottom = BOLTZMANN * kelvin / (tracking * 1e-15) * (tracking / top_cap_ff) ** 2;
    return $sqrt(2.0 * (top + bottom)) * 1e3 / unit_step_mv;
  endfunction

  // Sample at the edge that ends tracking
  always @(negedge sample_en) begin
    held_lsb = (tracking_gain * vin * 1e3
                + pedestal(vin)) / unit_step_mv;
    if (noise_on) held_lsb += sampling_noise_lsb() * normal();
  end

  // Residue on the top plates from the DAC state
  always @* begin
    residue_lsb = held_lsb;
    for (int k = 0; k < WEIGHTS; k++)
      residue_lsb -= (real'(dac_dn[k]) - real'(dac_up[k])) * weight[k];
  end

  // Comparator and TDC: evaluate in the low phase, clear after the capture edge
  real overdrive_lsb, decision, interval;
  int  stages;
  always @(negedge clk) begin
    if (cmp_en && rst_n) begin
      overdrive_lsb = residue_lsb
                      - (offset_mv - (real'($signed(trim_cmp)) - offset_trim) * trim_step_mv) / unit_step_mv;
      if (noise_on) overdrive_lsb += noise_mv / unit_step_mv * normal();
      decision = decision_ns(overdrive_lsb < 0.0 ? -overdrive_lsb : overdrive_lsb, overdrive_lsb >= 0.0);

      // STOP against START, START delayed by the trim; thresholds one Vernier step apart
      interval = decision - replica_ns - (real'(trim_tdc) - threshold_trim) * tdc_trim_ns;
      stages = 0;
      for (int k = 0; k < 8; k++)
        if (interval > threshold_ns + k * tdc_step_ns) stages = k + 1;
      if (decision < window_ns) begin
        #(decision);
        dec = overdrive_lsb >= 0.0;
        tdc = 8'((1 << stages) - 1);
      end else begin
        // undecided: the START line runs through and DEC keeps its last state
        #(window_ns);
        tdc = 8'hFF;
      end
    end
  end

  always @(posedge clk) begin
    #6 tdc = 8'h00;
  end

endmodule
