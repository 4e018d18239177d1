// Real-number model of KOBRA: amplifier, self-test path and the controller's RTL.
`timescale 1ns / 1ps

module kobra_model (
  input  logic clk,
  input  logic rst_n,
  input  logic test_en,
  input  real  tone_hz,
  input  real  tone_dbm,        // available power of the 50 ohm source at rfin
  output logic sdo,
  output logic done
);

  localparam real SOURCE_OHMS = 50.0;

  // Moves S21 for the code sweep and stays at 0 in use
  real gain_shift_db = 0.0;

  real incident_v, rfin_v, rfout_v, rfout_shifted_v;
  logic [31:0] dac;
  logic mute, az_det, az_cmp, strobe, cmp;

  assign incident_v = $sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (tone_dbm / 10.0));
  assign rfout_shifted_v = rfout_v * 10.0 ** (gain_shift_db / 20.0);

  kobra_amp amp (
    .tone_hz(tone_hz), .incident_v(incident_v), .rfin_v(rfin_v), .rfout_v(rfout_v)
  );

  kobra_selftest selftest (
    .rfin_v(rfin_v), .rfout_v(rfout_shifted_v), .dac(dac), .mute(mute),
    .az_det(az_det), .az_cmp(az_cmp), .strobe(strobe), .cmp(cmp)
  );

  kobra_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

endmodule
