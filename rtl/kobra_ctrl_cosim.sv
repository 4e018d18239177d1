// Co-simulation view of kobra_ctrl for ngspice d_cosim.
`timescale 1ps / 1ps

module kobra_ctrl_cosim (
  input  logic [3:0]  inputs,     // clk rst_n test_en cmp

  // The Icarus shim of d_cosim holds a port in 32 bits and hangs on a wider one, so the
  // outputs take two ports. Icarus keeps their order, and the first node of the d_cosim
  // output vector is the MSB of the first port.
  output logic [31:0] dac_q,      // d31 first
  output logic [5:0]  control_q   // mute az_det_n az_cmp_n strobe sdo done
);

  logic [31:0] dac;
  logic        mute, az_det, az_cmp, strobe, sdo, done;

  kobra_ctrl core (
    .clk(inputs[3]), .rst_n(inputs[2]), .test_en(inputs[1]), .cmp(inputs[0]),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

  // d_cosim holds every output low through an operating point, so the
  // polarities are chosen to make all-low the reset state: a kit buffer
  // follows each output in the SPICE view, and a kit inverter follows the
  // two autozero lines, which idle high.
  assign dac_q = dac;
  assign control_q = {mute, ~az_det, ~az_cmp, strobe, sdo, done};

endmodule
