// Co-simulation view of kobra_ctrl for ngspice d_cosim, with inverted outputs.
`timescale 1ps / 1ps

module kobra_ctrl_cosim (
  input  logic [3:0]  inputs,     // clk rst_n test_en cmp

  // The Icarus shim of d_cosim holds a port in 32 bits and hangs on a wider one, so the
  // outputs take two ports. Icarus keeps their order, and the first node of the d_cosim
  // output vector is the MSB of the first port.
  output logic [31:0] dac_n,      // d31 first
  output logic [5:0]  control_n   // mute az_det az_cmp strobe sdo done
);

  logic [31:0] dac;
  logic        mute, az_det, az_cmp, strobe, sdo, done;

  kobra_ctrl core (
    .clk(inputs[3]), .rst_n(inputs[2]), .test_en(inputs[1]), .cmp(inputs[0]),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

  // One kit inverter follows each output in the SPICE view
  assign dac_n = ~dac;
  assign control_n = ~{mute, az_det, az_cmp, strobe, sdo, done};

endmodule
