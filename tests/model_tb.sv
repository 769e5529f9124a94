// Self-checking testbench of the channel model, one case a run.
`timescale 1ns / 1ps

module model_tb;

  logic en = 1'b1, gsel0 = 1'b1, gsel1 = 1'b1;
  logic p_rst = 1'b1, p_shr_e = 1'b0, p_shr = 1'b0, p_shs_e = 1'b0, p_shs = 1'b0, p_top = 1'b0, p_amp = 1'b0;
  real  col = 1.0, vcm = 0.9, vdd = 1.8;
  real  outp, outn;
  int   errors = 0;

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

  initial begin
    string name;
    real   gains [3];
    real   first, second, t_first, t_second;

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
    end else begin
      $fatal(1, "model_tb: unknown case %s", name);
    end

    if (errors != 0) $fatal(1, "model_tb: %0d checks failed in case %s", errors, name);
    $display("case %s passed", name);
    $finish;
  end

endmodule
