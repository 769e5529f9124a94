// Self-checking testbench of the channel model, one case a run.
`timescale 1ns / 1ps

module model_tb;

  logic en = 1'b1, gsel0 = 1'b1, gsel1 = 1'b1;
  logic p_rst = 1'b1, p_shr_e = 1'b0, p_shr = 1'b0, p_shs_e = 1'b0, p_shs = 1'b0, p_top = 1'b0, p_amp = 1'b0;
  real  col = 1.0, vcm = 0.9, vdd = 1.8;
  real  outp, outn;
  int   errors = 0;

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;

  wrac #(.NOISE(1'b0)) dut (.*);

  `include "conversion.svh"

  task automatic check(input string what, input real value, input real expected, input real tolerance);
    if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
      $display("FAIL %s: %.9f, expected %.9f within %.3g", what, value, expected, tolerance);
      errors++;
    end else begin
      $display("pass %s: %.9f", what, value);
    end
  endtask

  // Step response of the linear OTA to a target of 1 V in the amplify phase, from the continuous
  // equations: stage' = 2 pi fu beta (target - diff) for a0 far above 1, and
  // diff' = 2 pi fp2 (stage + stage' / (2 pi fz) - diff). Both poles of the loop must be real.
  function automatic real step_response(real unity_hz, real pole2_hz, real zero_hz, real beta, real t);
    real wu, wp2, k, a, root, s1, s2, a1, a2;
    wu = 2.0 * PI * unity_hz * beta;
    wp2 = 2.0 * PI * pole2_hz;
    k = wu * wp2;
    a = wp2 * (1.0 + wu / (2.0 * PI * zero_hz));
    if (a * a <= 4.0 * k) $fatal(1, "model_tb: the reference step has complex poles");
    root = $sqrt(a * a - 4.0 * k);
    s1 = (-a + root) / 2.0;
    s2 = (-a - root) / 2.0;
    a1 = k * (1.0 + s1 / (2.0 * PI * zero_hz)) / (s1 * (s1 - s2));
    a2 = k * (1.0 + s2 / (2.0 * PI * zero_hz)) / (s2 * (s2 - s1));
    return 1.0 + a1 * $exp(s1 * t) + a2 * $exp(s2 * t);
  endfunction

  // Many short cycles on one held CDS input of 0.5 V. The OTA is ideal, so the output settles to
  // the target with its noise draw within the 10 ns read delay.
  task automatic noise_run(input int count, output real mean, output real sigma);
    real sum, squares, error;
    sum = 0.0;
    squares = 0.0;
    p_amp = 1'b0;
    p_top = 1'b0;
    p_rst = 1'b1;
    convert(1.2, 0.7);
    #10;
    for (int k = 0; k < count; k++) begin
      p_amp = 1'b0;
      p_rst = 1'b1;
      #1 p_rst = 1'b0;
      #1 p_amp = 1'b1;
      #10 error = outp - outn - (gsel1 ? 2.0 : gsel0 ? 1.0 : 0.5) * 0.5;
      sum += error;
      squares += error * error;
    end
    mean = sum / count;
    sigma = $sqrt(squares / count - mean * mean);
    p_amp = 1'b0;
    p_top = 1'b0;
  endtask

  initial begin
    string name;
    real   gains [3];
    real   first, second, t_first, t_second;
    real   beta, mean, sigma, expected, kt;

    gains = '{2.0, 1.0, 0.5};

    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_tb: no +case=");
    #1;

    // Icarus compares strings in a case statement by width, so the cases are an if chain.

    // Ideal parameters give G (Vrst - Vsig) at every gain, for a full-scale and a small input.
    if (name == "ideal") begin
      foreach (gains[k]) begin
        {gsel1, gsel0} = k == 0 ? 2'b11 : k == 1 ? 2'b01 : 2'b00;
        convert(1.2, 0.7);
        #80 check($sformatf("full scale at gain %.1f", gains[k]), outp - outn, gains[k] * 0.5, 1e-6);
        #18 end_cycle();
        convert(1.2, 1.196);
        #80 check($sformatf("4 mV at gain %.1f", gains[k]), outp - outn, gains[k] * 0.004, 1e-8);
        check("output CM", (outp + outn) / 2.0, 0.9, 1e-6);
        #18 end_cycle();
      end
      convert(0.7, 1.2);
      #80 check("negative input at gain 0.5", outp - outn, -0.25, 1e-6);
      #18 end_cycle();

    // A0 = 1000 with no input stray: beta = 1/3 at gain 2, so the gain is 2 / (1 + 1 / 333.3).
    end else if (name == "finite_gain") begin
      convert(1.2, 0.7);
      #80 check("gain error at A0 = 1000", ((outp - outn) / 0.5 / 2.0 - 1.0) * 100.0, -100.0 / (1.0 + 1000.0 / 3.0), 1e-4);
      #18 end_cycle();

    // A slew rate of 50 V/us: the output ramps at that rate through the middle of the step.
    end else if (name == "slew") begin
      convert(1.2, 0.7);
      wait (outp - outn > 0.2);
      first = outp - outn;
      t_first = $realtime;
      #4 second = outp - outn;
      t_second = $realtime;
      check("ramp rate in V/us", (second - first) / (t_second - t_first) * 1e3, 50.0, 1.0);
      #18 end_cycle();

    // With en low the outputs sit at ground whatever the phases do, and the channel works again once
    // en returns.
    end else if (name == "enable") begin
      en = 1'b0;
      convert(1.2, 0.7);
      #80 check("outp with en low", outp, 0.0, 0.0);
      check("outn with en low", outn, 0.0, 0.0);
      #18 end_cycle();
      en = 1'b1;
      convert(1.2, 0.7);
      #80 check("full scale after en returns", outp - outn, 1.0, 1e-6);
      #18 end_cycle();

    // Supply coupling of 0.01: 100 mV on vdd puts 1 mV on the differential output.
    end else if (name == "supply") begin
      convert(1.2, 0.7);
      #70 first = outp - outn;
      vdd = 1.9;
      #10 check("supply step on the output", outp - outn - first, 1e-3, 1e-6);
      vdd = 1.8;
      #18 end_cycle();

    // The clamps hold vcm - col at the falling early phases. col moves after each rising edge and
    // again between the early and the late falling edge, and vcm differs between the two samples
    // in the second conversion.
    end else if (name == "clamp_edge") begin
      foreach (gains[k]) begin
        {gsel1, gsel0} = k == 0 ? 2'b11 : k == 1 ? 2'b01 : 2'b00;
        for (int shifted = 0; shifted < 2; shifted++) begin
          col = 1.3;
          p_rst = 1'b1;
          #2 p_shr_e = 1'b1; p_shr = 1'b1;
          #10 col = 1.2;
          #26 p_shr_e = 1'b0;
          #1 col = 1.1;
          vcm = shifted ? 0.92 : 0.9;
          #1 p_shr = 1'b0;
          #2 col = 0.72;
          #2 p_shs_e = 1'b1; p_shs = 1'b1;
          #10 col = 0.7;
          #24 p_shs_e = 1'b0;
          #1 col = 0.68;
          vcm = 0.9;
          #1 p_shs = 1'b0;
          #2 p_top = 1'b1;
          #15 p_rst = 1'b0;
          #3 p_amp = 1'b1;
          if (shifted) #80 check($sformatf("clamp edges at gain %.1f, vcm 0.92 V at the signal clamp", gains[k]), outp - outn, gains[k] * 0.52, 1e-6);
          else #80 check($sformatf("clamp edges at gain %.1f", gains[k]), outp - outn, gains[k] * 0.5, 1e-6);
          #18 end_cycle();
        end
      end

    // Sampled-charge gain 0.98 and offset +3 mV: the output is G (0.98 Vcds - 3 mV) for either sign of
    // the input.
    end else if (name == "sample_plus" || name == "sample_minus") begin
      first = name == "sample_plus" ? 0.98 : 1.02;
      second = name == "sample_plus" ? 3e-3 : -3e-3;
      foreach (gains[k]) begin
        {gsel1, gsel0} = k == 0 ? 2'b11 : k == 1 ? 2'b01 : 2'b00;
        convert(1.2, 0.7);
        #80 check($sformatf("positive input at gain %.1f", gains[k]), outp - outn, gains[k] * (first * 0.5 - second), 1e-6);
        #18 end_cycle();
        convert(0.7, 1.2);
        #80 check($sformatf("negative input at gain %.1f", gains[k]), outp - outn, gains[k] * (-first * 0.5 - second), 1e-6);
        #18 end_cycle();
      end

    // Supply to output CM 0.5 and to the difference 0.01: a 100 mV step moves both outputs by 50 mV
    // and their difference by 1 mV.
    end else if (name == "supply_cm") begin
      convert(1.2, 0.7);
      #70 first = outp;
      second = outn;
      vdd = 1.9;
      #10 check("outp after the supply step", outp - first, 0.0505, 1e-6);
      check("outn after the supply step", outn - second, 0.0495, 1e-6);
      vdd = 1.7;
      #5 check("output CM 100 mV below", (outp + outn) / 2.0 - (first + second) / 2.0, -0.05, 1e-6);
      vdd = 1.8;
      #13 end_cycle();

    // Loop B with a 10 ns time constant: the output CM sits at V* = 0.85 V until p_amp rises and then
    // goes to vcm as 0.9 - 0.05 exp(-t / 10 ns).
    end else if (name == "cm_step") begin
      convert(1.2, 0.7);
      check("output CM at the amplify edge", (outp + outn) / 2.0, 0.85, 1e-4);
      #10 check("output CM 10 ns after the edge", (outp + outn) / 2.0, 0.9 - 0.05 * $exp(-1.0), 1e-4);
      #10 check("output CM 20 ns after the edge", (outp + outn) / 2.0, 0.9 - 0.05 * $exp(-2.0), 1e-4);
      #60 check("output CM at 80 ns", (outp + outn) / 2.0, 0.9 - 0.05 * $exp(-8.0), 1e-4);
      #18 end_cycle();

    // fu 100 MHz, fp2 300 MHz and a zero at +200 MHz or -200 MHz, gain 2 with no input stray
    // (beta 1/3). A right-half-plane zero sends the output the wrong way first.
    end else if (name == "zero_left" || name == "zero_right") begin
      first = name == "zero_left" ? 200e6 : -200e6;
      beta = 1.0 / 3.0;
      convert(1.2, 0.7);
      #0.5 check("output 0.5 ns after the edge", outp - outn, step_response(100e6, 300e6, first, beta, 0.5e-9), 3e-3);
      #1.5 check("output 2 ns after the edge", outp - outn, step_response(100e6, 300e6, first, beta, 2e-9), 3e-3);
      #8 check("output 10 ns after the edge", outp - outn, step_response(100e6, 300e6, first, beta, 10e-9), 3e-3);
      #70 check("output at 80 ns", outp - outn, 1.0, 1e-6);
      #18 end_cycle();

    // A0 = 1000 with 1 pF of input stray: beta is 1/4 at gain 2 and 0.4 at gain 0.5, so the output
    // is G Vcds A0 beta / (1 + A0 beta).
    end else if (name == "in_cap") begin
      foreach (gains[k]) begin
        {gsel1, gsel0} = k == 0 ? 2'b11 : k == 1 ? 2'b01 : 2'b00;
        beta = 1e-12 / (gains[k] * 1e-12 + 1e-12 + 1e-12);
        convert(1.2, 0.7);
        #80 check($sformatf("gain error at gain %.1f with Cin", gains[k]), ((outp - outn) / (gains[k] * 0.5) - 1.0) * 100.0,
                  -100.0 / (1.0 + 1000.0 * beta), 1e-4);
        #18 end_cycle();
      end

    // Noise of 1000 conversions at gains 2 and 0.5, against the banks' kT/C through CF
    // (2 kT C / CF^2 with CF = 1 pF) and the OTA term scaled by beta at gain 2 over beta at this
    // gain (Cin 0.5 pF). The tolerance is three times the spread of a sigma from 1000 draws.
    end else if (name == "noise_banks" || name == "noise_ota") begin
      kt = BOLTZMANN * (27.0 + 273.15);
      first = name == "noise_ota" ? 1e-3 : 0.0;
      foreach (gains[k]) begin
        if (k == 1) continue;
        {gsel1, gsel0} = k == 0 ? 2'b11 : 2'b00;
        noise_run(1000, mean, sigma);
        beta = 1e-12 / (gains[k] * 1e-12 + 1e-12 + 0.5e-12);
        expected = $sqrt(2.0 * kt * gains[k] * 1e-12 / 1e-24 + (first * (1e-12 / 3.5e-12) / beta) ** 2);
        check($sformatf("output noise at gain %.1f", gains[k]), sigma, expected, 0.07 * expected);
        check($sformatf("mean of the noise at gain %.1f", gains[k]), mean, 0.0, 4.0 * expected / $sqrt(1000.0));
      end
    end else begin
      $fatal(1, "model_tb: unknown case %s", name);
    end

    if (errors != 0) $fatal(1, "model_tb: %0d checks failed in case %s", errors, name);
    $display("case %s passed", name);
    $finish;
  end

endmodule
