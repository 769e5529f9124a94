// Real-number model of the WRAC column readout channel, parameters from a per-corner file.
`timescale 1ns / 1ps

module wrac #(
  parameter string PARAMS  = "wrac_params.txt",
  parameter bit    NOISE   = 1'b1,
  parameter int    SEED    = 1,
  parameter real   STEP_NS = 0.01
) (
  input  logic en,
  input  logic gsel0,
  input  logic gsel1,
  input  logic p_rst,
  input  logic p_shr_e,
  input  logic p_shr,
  input  logic p_shs_e,
  input  logic p_shs,
  input  logic p_top,
  input  logic p_amp,
  input  real  col,
  input  real  vcm,
  input  real  vdd,
  output real  outp,
  output real  outn
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;
  localparam int  COUNT = 16;

  // PARAMETERS
  real vdd_nom;        // corner supply, V
  real temp_c;         // corner temperature, C
  real unit_cap;       // bank unit, F
  real a0;             // OTA differential DC gain
  real in_cap;         // OTA input and top-plate stray per side, F
  real unity_hz;       // OTA unity-gain frequency
  real pole2_hz;       // second pole
  real zero_hz;        // nulling zero, negative in the right half plane
  real slew;           // differential output slew rate, V/s
  real cm_tau;         // loop B time constant, s
  real reset_cm;       // V* in reset
  real sample_gain;    // sampled charge per volt of CDS input
  real sample_offset;  // sampled charge offset, V on CS
  real noise_ota;      // OTA noise at the output at gain 2, V rms
  real supply_diff;    // vdd to differential output
  real supply_cm;      // vdd to output common mode

  string names [COUNT] = '{"vdd_nom", "temp_c", "unit_cap", "a0", "in_cap", "unity_hz", "pole2_hz",
                           "zero_hz", "slew", "cm_tau", "reset_cm", "sample_gain", "sample_offset",
                           "noise_ota", "supply_diff", "supply_cm"};
  real values [COUNT];
  bit  ready = 1'b0;

  // PARAMETER FILE
  function automatic bit numeric(string word);
    byte c;
    for (int k = 0; k < word.len(); k++) begin
      c = word[k];
      if (!((c >= "0" && c <= "9") || c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 1'b0;
    end
    return word.len() > 0;
  endfunction

  // Every name must appear once with one number, so that a stale or cut file stops the run.
  initial begin
    int    fd, index;
    string tokens [$];
    bit    seen [COUNT];
    string line, name, file, word;
    byte   character;
    real   value;

    file = PARAMS;
    void'($value$plusargs("wrac_params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "wrac: cannot open parameter file %s", file);
    while ($fgets(line, fd) > 0) begin
      tokens.delete();
      word = "";
      for (int k = 0; k < line.len() && line[k] != "#"; k++) begin
        character = line[k];
        if (character == " " || character == 9 || character == 10 || character == 13) begin
          if (word.len() > 0) tokens.push_back(word);
          word = "";
        end else begin
          word = {word, string'(character)};
        end
      end
      if (word.len() > 0) tokens.push_back(word);
      if (tokens.size() == 0) continue;
      if (tokens.size() != 2 || !numeric(tokens[1]) || $sscanf(tokens[1], "%f", value) != 1)
        $fatal(1, "wrac: garbled line in %s: %s", file, line);
      name = tokens[0];
      if (value != value || value > 1e300 || value < -1e300) $fatal(1, "wrac: %s is not a number", name);
      index = -1;
      foreach (names[k]) if (names[k] == name) index = k;
      if (index < 0) $fatal(1, "wrac: unknown parameter %s in %s", name, file);
      if (seen[index]) $fatal(1, "wrac: %s given twice in %s", name, file);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(fd);
    foreach (names[k]) if (!seen[k]) $fatal(1, "wrac: %s missing from %s", names[k], file);

    vdd_nom = values[0];
    temp_c = values[1];
    unit_cap = values[2];
    a0 = values[3];
    in_cap = values[4];
    unity_hz = values[5];
    pole2_hz = values[6];
    zero_hz = values[7];
    slew = values[8];
    cm_tau = values[9];
    reset_cm = values[10];
    sample_gain = values[11];
    sample_offset = values[12];
    noise_ota = values[13];
    supply_diff = values[14];
    supply_cm = values[15];
    if (a0 <= 1.0 || unit_cap <= 0.0 || unity_hz <= 0.0 || pole2_hz <= 0.0 || slew <= 0.0 || cm_tau <= 0.0)
      $fatal(1, "wrac: a gain, capacitance, frequency, slew rate or time constant in %s is not positive", file);
    ready = 1'b1;
  end

  // CAPACITORS AT THE SELECTED GAIN
  function automatic real bank_cap();
    return unit_cap * (1.0 + gsel0 + 2.0 * gsel1);
  endfunction

  function automatic real feedback_factor(real bank);
    return 2.0 * unit_cap / (bank + 2.0 * unit_cap + in_cap);
  endfunction

  // SAMPLES
  // The clamps open on the falling early phases, so the top plates keep vcm - col of that instant.
  real held_reset = 0.0, held_signal = 0.0;
  always @(negedge p_shr_e) held_reset = vcm - col;
  always @(negedge p_shs_e) held_signal = vcm - col;

  // CHARGE TRANSFER
  // The sampled difference over CF is the output that the loop aims at, plus the output noise of
  // this cycle, drawn once as the sample is taken.
  real target = 0.0;
  int  seed = SEED;
  bit  noise_on = NOISE;
  initial begin
    void'($value$plusargs("wrac_seed=%d", seed));
    void'($value$plusargs("wrac_noise=%d", noise_on));
  end
  always @(posedge p_amp) begin
    real bank, sampled, sigma;
    bank = bank_cap();
    sampled = sample_gain * (held_reset - held_signal) + sample_offset;
    target = -bank / (2.0 * unit_cap) * sampled;
    if (noise_on) begin
      sigma = $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) * bank / (4.0 * unit_cap * unit_cap)
                   + (noise_ota * feedback_factor(4.0 * unit_cap) / feedback_factor(bank)) ** 2);
      target += $dist_normal(seed, 0, $rtoi(sigma * 1e9)) * 1e-9;
    end
  end

  // OTA AND LOOPS
  // Dominant pole with the slew limit on its rate, then the second pole and the nulling zero. The
  // input is the feedback factor times the distance from the target, so the loop settles to
  // a0 beta / (1 + a0 beta) of it.
  real stage = 0.0, diff = 0.0, cm = 0.0;
  always begin
    #(STEP_NS);
    if (ready) begin
      real dt, beta, rate, lead;
      dt = STEP_NS * 1e-9;
      if (!en) begin
        stage = 0.0;
        diff = 0.0;
        cm = 0.0;
      end else if (p_rst) begin
        stage = 0.0;
        diff = 0.0;
        cm = reset_cm;
      end else if (p_amp) begin
        beta = feedback_factor(bank_cap());
        rate = 2.0 * PI * unity_hz / a0 * (a0 * beta * (target - diff) - stage);
        if (rate > slew) rate = slew;
        if (rate < -slew) rate = -slew;
        stage += rate * dt;
        lead = stage + rate / (2.0 * PI * zero_hz);
        diff += (lead - diff) * (1.0 - $exp(-2.0 * PI * pole2_hz * dt));
        cm += (vcm - cm) * (1.0 - $exp(-dt / cm_tau));
      end
    end
  end

  // OUTPUTS
  always @* begin
    real supply, common;
    supply = en ? vdd - vdd_nom : 0.0;
    common = cm + supply_cm * supply;
    outp = common + (diff + supply_diff * supply) / 2.0;
    outn = common - (diff + supply_diff * supply) / 2.0;
  end

endmodule
