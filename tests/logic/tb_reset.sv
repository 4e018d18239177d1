// Reset test of kobra_ctrl: every output must be 0 or 1 while rst_n is low.
`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        test_en = 1'bx;
  logic        cmp = 1'bx;
  logic [31:0] dac;
  logic        mute, az_det, az_cmp, strobe, sdo, done;

  int unknowns = 0;
  int checks = 0;
  int seed = 7;

  kobra_ctrl dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check_outputs(input string when);
    logic [37:0] outputs;
    outputs = {dac, mute, az_det, az_cmp, strobe, sdo, done};
    checks++;
    for (int k = 0; k < 38; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN %s: output bit %0d is %b", when, k, outputs[k]);
      end
  endtask

  task automatic random_inputs(input bit with_unknowns);
    int pick;
    pick = $urandom(seed) % 4;
    seed = seed + 1;
    test_en = with_unknowns && pick == 3 ? 1'bx : pick[0];
    cmp = with_unknowns && pick == 2 ? 1'bz : $urandom % 2;
  endtask

  initial begin
    // Reset from power-up with unknown inputs, before and after clock edges
    // rst_n starts unknown and falls, because an initial value gives the flops no edge to see
    #0.1 rst_n = 1'b0;
    #0.4 check_outputs("at power-up reset");
    repeat (20) begin
      @(negedge clk) random_inputs(1'b1);
      #1.0 check_outputs("in reset, clocked");
    end

    // Run with random inputs, then reset with no clock edge in between
    for (int trial = 0; trial < 8; trial++) begin
      @(negedge clk) rst_n = 1'b1;
      test_en = 1'b1;
      repeat (13 * trial + 35) @(negedge clk) cmp = $urandom % 2;
      #0.7 rst_n = 1'b0;
      #0.2 check_outputs("just after reset asserted");
      repeat (4) begin
        @(negedge clk) random_inputs(1'b1);
        #1.0 check_outputs("held in reset");
      end
    end

    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
