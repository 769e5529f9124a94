// One conversion of the 5 MS/s timing, for testbenches that declare the channel's pins by name.

// Reset and both samples, up to the amplify edge 100 ns in.
task automatic convert(input real reset_level, input real signal_level);
  col = reset_level;
  p_rst = 1'b1;
  #2 p_shr_e = 1'b1; p_shr = 1'b1;
  #36 p_shr_e = 1'b0;
  #2 p_shr = 1'b0;
  #2 col = signal_level;
  #2 p_shs_e = 1'b1; p_shs = 1'b1;
  #34 p_shs_e = 1'b0;
  #2 p_shs = 1'b0;
  #2 p_top = 1'b1;
  #15 p_rst = 1'b0;
  #3 p_amp = 1'b1;
endtask

// End of the amplify phase, 2 ns before the next conversion.
task automatic end_cycle();
  p_amp = 1'b0;
  p_top = 1'b0;
  #2;
endtask
