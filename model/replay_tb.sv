// Replays a recorded pin waveform into the channel model and records its outputs.
`timescale 1ns / 1ps

module replay_tb;

  logic en = 1'b0, gsel0 = 1'b0, gsel1 = 1'b0;
  logic p_rst = 1'b0, p_shr_e = 1'b0, p_shr = 1'b0, p_shs_e = 1'b0, p_shs = 1'b0, p_top = 1'b0, p_amp = 1'b0;
  real  col = 0.0, vcm = 0.0, vdd = 0.0;
  real  outp, outn;

  wrac dut (.*);

  initial begin
    string stimulus, record;
    int    source, sink, fields, rows;
    real   time_ns, now_ns;
    real   level [3];
    int    pins [10];

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "replay: no +stimulus= file");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "replay: no +record= file");
    source = $fopen(stimulus, "r");
    if (source == 0) $fatal(1, "replay: cannot open %s", stimulus);
    sink = $fopen(record, "w");
    if (sink == 0) $fatal(1, "replay: cannot write %s", record);

    // Each row writes the outputs at its time, then sets the pins.
    rows = 0;
    now_ns = 0.0;
    while (1) begin
      fields = $fscanf(source, "%f %f %f %f %d %d %d %d %d %d %d %d %d %d\n", time_ns, level[0], level[1], level[2],
                       pins[0], pins[1], pins[2], pins[3], pins[4], pins[5], pins[6], pins[7], pins[8], pins[9]);
      if (fields <= 0 && $feof(source)) break;
      if (fields != 14) $fatal(1, "replay: garbled row %0d in %s", rows + 1, stimulus);
      if (time_ns < now_ns) $fatal(1, "replay: time runs back at row %0d in %s", rows + 1, stimulus);
      #(time_ns - now_ns);
      now_ns = time_ns;
      $fwrite(sink, "%.4f %.9f %.9f\n", now_ns, outp, outn);
      col = level[0];
      vcm = level[1];
      vdd = level[2];
      {en, gsel0, gsel1, p_rst, p_shr_e, p_shr, p_shs_e, p_shs, p_top, p_amp} =
        {pins[0][0], pins[1][0], pins[2][0], pins[3][0], pins[4][0], pins[5][0], pins[6][0], pins[7][0],
         pins[8][0], pins[9][0]};
      rows++;
    end
    if (rows == 0) $fatal(1, "replay: %s holds no rows", stimulus);
    $fclose(source);
    $fclose(sink);
    $finish;
  end

endmodule
