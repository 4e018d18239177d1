// Self-checking testbench of kobra_ctrl against a behavioural comparator.
`timescale 1ns / 1ps

module tb_kobra_ctrl;

  localparam real PERIOD = 5.0;
  localparam int  SETTLE = 32;
  localparam int  TRIAL = 12;
  localparam int  SEQUENCE = 97;
  localparam int  SYNC = 2;           // cycles of the test_en synchroniser

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test_en = 1'b0;
  logic        cmp = 1'b0;
  logic [31:0] dac;
  logic        mute, az_det, az_cmp, strobe, sdo, done;

  int  failures = 0;
  int  runs = 0;
  real gain = 0.0;

  kobra_ctrl dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // q follows the strobe's rising edge after 0.3 ns and holds until the next one
  function automatic int code_of(input logic [31:0] lines);
    int found = -1;
    for (int n = 0; n < 32; n++)
      if (lines[n] === 1'b1) found = (found == -1) ? n : -2;
    if ($countones(lines) != 1 || $isunknown(lines)) found = -1;
    return found;
  endfunction

  always @(posedge strobe) begin
    int n;
    n = code_of(dac);
    if (n < 0) begin
      $display("FAIL t=%0t strobe with dac %h not one-hot", $time, dac);
      failures++;
    end else begin
      #0.3 cmp = (4.0 + 0.5 * n <= gain);
    end
  end

  // EXPECTED SEQUENCE
  function automatic int expected_code(input real value);
    int n = 0;
    for (int k = 0; k < 32; k++)
      if (4.0 + 0.5 * k <= value) n = k;
    return n;
  endfunction

  task automatic fail(input string what, input int step);
    failures++;
    if (failures <= 40)
      $display("FAIL gain %0.2f step %0d: %s (dac %h mute %b az_det %b az_cmp %b strobe %b sdo %b done %b)",
               gain, step, what, dac, mute, az_det, az_cmp, strobe, sdo, done);
  endtask

  task automatic check_idle(input int step, input logic want_done);
    if (mute !== 1'b0 || az_det !== 1'b1 || az_cmp !== 1'b1 || strobe !== 1'b0 || dac !== 32'd0)
      fail("idle levels", step);
    if (done !== want_done) fail("done level", step);
  endtask

  // One step after each rising edge, counted from the first edge that sees test_en high
  task automatic check_step(input int step, input int code);
    int trial, cycle, bit_index, trial_code;
    if (step < SETTLE) begin
      check_idle(step, 1'b0);
      if (sdo !== 1'b0) fail("sdo during settle", step);
    end else if (step < SETTLE + 5 * TRIAL) begin
      trial = (step - SETTLE) / TRIAL;
      cycle = (step - SETTLE) % TRIAL + 1;
      bit_index = 4 - trial;
      trial_code = (code & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index);
      if (dac !== 32'd1 << trial_code) fail($sformatf("dac of trial %0d, want code %0d", trial, trial_code), step);
      if (mute !== (cycle <= 7)) fail($sformatf("mute in cycle %0d", cycle), step);
      if (az_det !== (cycle <= 5)) fail($sformatf("az_det in cycle %0d", cycle), step);
      if (az_cmp !== (cycle <= 6)) fail($sformatf("az_cmp in cycle %0d", cycle), step);
      if (strobe !== (cycle == 12)) fail($sformatf("strobe in cycle %0d", cycle), step);
      if (done !== 1'b0 || sdo !== 1'b0) fail("done or sdo during trials", step);
    end else if (step < SEQUENCE) begin
      check_idle(step, 1'b1);
      if (sdo !== code[4 - (step - SETTLE - 5 * TRIAL)]) fail("sdo bit", step);
    end else begin
      check_idle(step, 1'b1);
      if (sdo !== 1'b0) fail("sdo after the code", step);
    end
  endtask

  // ONE SEQUENCE
  // Drives test_en on the falling edge, checks every cycle mid-period and decodes sdo on its own
  task automatic run_sequence(input real value, input int hold_cycles);
    int code, shifted, first_done;
    gain = value;
    code = expected_code(value);
    shifted = 0;
    first_done = -1;
    runs++;

    @(negedge clk) test_en = 1'b1;
    for (int step = -SYNC; step < SEQUENCE + hold_cycles; step++) begin
      @(negedge clk);
      check_step(step, code);
      if (done === 1'b1 && first_done < 0) first_done = step;
      if (first_done >= 0 && step < first_done + 5) shifted = (shifted << 1) | (sdo === 1'b1);
    end
    if (first_done != SETTLE + 5 * TRIAL) fail($sformatf("done rose at step %0d", first_done), first_done);
    if (shifted != code) fail($sformatf("sdo gave code %0d, want %0d", shifted, code), SEQUENCE);

    test_en = 1'b0;
    repeat (SYNC + 1) @(negedge clk);
    if (done !== 1'b0) fail("done after test_en fell", SEQUENCE + hold_cycles);
    check_idle(SEQUENCE + hold_cycles, 1'b0);
    repeat (3) @(negedge clk);
  endtask

  // ABORTED SEQUENCE
  task automatic run_aborted(input int cycles);
    @(negedge clk) test_en = 1'b1;
    repeat (SYNC + cycles) @(negedge clk);
    test_en = 1'b0;
    repeat (SYNC + 1) @(negedge clk);
    check_idle(cycles, 1'b0);
    if (sdo !== 1'b0) fail("sdo after abort", cycles);
    repeat (2) @(negedge clk);
  endtask

  initial begin
    #(2 * PERIOD + 1.0);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_idle(-1, 1'b0);

    // Every code, at the threshold itself and midway to the next
    for (int n = 0; n < 32; n++) begin
      run_sequence(4.0 + 0.5 * n, 2);
      run_sequence(4.25 + 0.5 * n, 2);
    end

    // Both ends of the range
    run_sequence(3.0, 2);
    run_sequence(-10.0, 2);
    run_sequence(19.75, 2);
    run_sequence(25.0, 20);

    // test_en dropped in the settle, a trial and the shift, then a whole run
    run_aborted(10);
    run_aborted(SETTLE + 2 * TRIAL + 7);
    run_aborted(SETTLE + 5 * TRIAL + 2);
    run_sequence(11.0, 2);

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
