// Real-number model of the KOBRA amplifier: S21 from its poles and zeros, compressed at the output.
module kobra_amp (
  input  real tone_hz,     // tone frequency
  input  real incident_v,  // incident wave at rfin, half the source EMF
  output real rfin_v,      // tone amplitude at the rfin pin
  output real rfout_v      // tone amplitude at rfout into 50 ohm
);
  `include "kobra_fit.svh"

  // S21 SHAPE
  // Magnitudes only, each factor squared; f is in GHz.
  function automatic real pole2(real ghz, real corner);
    return 1.0 + (ghz / corner) ** 2;
  endfunction

  function automatic real s21_shape(real hz);
    real ghz, high_pass, feed, loss, pair;
    ghz = hz / 1e9;
    high_pass = (ghz / LOW_CORNER_GHZ) ** 2 / pole2(ghz, LOW_CORNER_GHZ);
    feed = pole2(ghz, FEED_ZERO_GHZ) / pole2(ghz, FEED_POLE_GHZ);
    loss = pole2(ghz, LOSS_ZERO_GHZ) / pole2(ghz, LOSS_POLE_GHZ);
    pair = (1.0 - (ghz / LINE_PAIR_GHZ) ** 2) ** 2 + (ghz / (LINE_PAIR_GHZ * LINE_PAIR_Q)) ** 2;
    return $sqrt(high_pass * feed * loss * pole2(ghz, CE_ZERO_GHZ) / (pole2(ghz, CELL_POLE_GHZ) * pair));
  endfunction

  // |S21| in dB at a frequency
  function automatic real s21_db(real hz);
    return GAIN_10G_DB + 20.0 * $log10(s21_shape(hz) / s21_shape(10e9));
  endfunction

  // COMPRESSION
  // Rapp's law on the output amplitude
  function automatic real output_v(real hz, real incident);
    real linear;
    linear = incident * 10.0 ** (s21_db(hz) / 20.0);
    return linear / (1.0 + (linear / OUTPUT_SAT_V) ** (2.0 * SAT_SMOOTHNESS)) ** (1.0 / (2.0 * SAT_SMOOTHNESS));
  endfunction

  // |1 + S11| is taken as its 5 GHz value at every tone
  assign rfin_v = incident_v * 10.0 ** (MATCH_5G_DB / 20.0);
  assign rfout_v = output_v(tone_hz, incident_v);
endmodule
