// Full-frame linearity sweep of the channel model at every gain.
`timescale 1ns / 1ps

module frame_tb;

  localparam real RESET_LEVEL = 1.32;  // top of the column range
  localparam real COLUMN_SPAN = 0.97;  // column range below the reset level

  logic en = 1'b1, gsel0 = 1'b1, gsel1 = 1'b1;
  logic p_rst = 1'b1, p_shr_e = 1'b0, p_shr = 1'b0, p_shs_e = 1'b0, p_shs = 1'b0, p_top = 1'b0, p_amp = 1'b0;
  real  col = RESET_LEVEL, vcm = 0.9, vdd = 1.8;
  real  outp, outn;

  wrac dut (.*);

  `include "conversion.svh"

  initial begin
    string record;
    int    sink, points;
    real   gains [3];
    real   span, input_level;

    gains = '{2.0, 1.0, 0.5};

    if (!$value$plusargs("record=%s", record)) $fatal(1, "frame_tb: no +record= file");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "frame_tb: no +vdd= supply");
    if (!$value$plusargs("points=%d", points)) points = 65;
    if (points < 3) $fatal(1, "frame_tb: %0d points is too few for a line and its residue", points);
    sink = $fopen(record, "w");
    if (sink == 0) $fatal(1, "frame_tb: cannot write %s", record);

    // Each gain sweeps the CDS input from dark to the smaller of 1 V output and the column range.
    foreach (gains[k]) begin
      {gsel1, gsel0} = k == 0 ? 2'b11 : k == 1 ? 2'b01 : 2'b00;
      span = 1.0 / gains[k] < COLUMN_SPAN ? 1.0 / gains[k] : COLUMN_SPAN;
      for (int point = 0; point < points; point++) begin
        input_level = span * point / (points - 1);

        convert(RESET_LEVEL, RESET_LEVEL - input_level);

        // The ADC samples 96 ns after the amplify edge.
        #96 $fwrite(sink, "%.1f %.9f %.9f\n", gains[k], input_level, outp - outn);
        #2 end_cycle();
      end
    end
    $fclose(sink);
    $finish;
  end

endmodule
