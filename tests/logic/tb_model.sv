// Self-checking testbench of kobra_ctrl with the real-number self-test path at one corner.
`timescale 1ns / 1ps

module tb_model;

  `include "kobra_fit.svh"

  localparam real PERIOD = 5.0;
  localparam real TONE_DBM = -35.0;
  localparam real STEP_DB = 0.1;       // either side of a code edge
  localparam int  SETTLE = 32;
  localparam int  TRIAL = 12;
  localparam int  DONE_EDGE = 94;      // edges from the first that samples test_en high to done
  localparam int  SYNC = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test_en = 1'b0;
  logic [31:0] dac;
  logic        mute, az_det, az_cmp, strobe, cmp, sdo, done;
  real         rfin_v = 0.0;
  real         rfout_v = 0.0;

  string corner = "unnamed";
  int    failures = 0;
  int    runs = 0;
  real   incident_v;
  real   edge_db [0:31];               // S21 at which each code's trial turns high
  int    top_code;                     // highest code that any S21 reaches

  kobra_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .test_en(test_en), .cmp(cmp),
    .dac(dac), .mute(mute), .az_det(az_det), .az_cmp(az_cmp),
    .strobe(strobe), .sdo(sdo), .done(done)
  );

  kobra_selftest selftest (
    .rfin_v(rfin_v), .rfout_v(rfout_v), .dac(dac), .mute(mute),
    .az_det(az_det), .az_cmp(az_cmp), .strobe(strobe), .cmp(cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL %s: %s", corner, what);
  endtask

  // CODE EDGES
  // Each edge comes from the model's own static equations at this corner's parameters
  task automatic find_edges;
    real rfin, rfout;
    rfin = incident_v * 10.0 ** (MATCH_5G_DB / 20.0);
    edge_db[0] = -1e9;
    top_code = 0;
    for (int n = 1; n < 32; n++) begin
      rfout = selftest.balance_rfout_v(n, rfin);
      if (rfout < 0.0) begin
        edge_db[n] = 1e9;
      end else begin
        edge_db[n] = 20.0 * $log10(rfout / incident_v);
        top_code = n;
        if (edge_db[n] <= edge_db[n - 1]) fail($sformatf("edge of code %0d at %0.3f dB is not above the one below", n, edge_db[n]));
      end
      $display("edge %0d = %0.4f", n, edge_db[n]);
    end

    // Balance lies at a voltage gain near 4 + 0.5 n dB. The taps, the offset and the muted
    // tone move it by a few hundredths, and compression below 10 dB by a few tenths.
    for (int n = 1; n < 32; n++)
      if (edge_db[n] < 10.0 && (edge_db[n] - (4.0 + 0.5 * n + MATCH_5G_DB) > 0.5 || edge_db[n] - (4.0 + 0.5 * n + MATCH_5G_DB) < -0.5))
        fail($sformatf("edge of code %0d at %0.3f dB, not near %0.3f dB", n, edge_db[n], 4.0 + 0.5 * n + MATCH_5G_DB));
  endtask

  // The search itself on the static equations, because far above the range the
  // squarers saturate and the code falls back
  function automatic int expected_code(input real s21_db);
    real rfin, rfout;
    int code = 0;
    rfin = incident_v * 10.0 ** (MATCH_5G_DB / 20.0);
    rfout = incident_v * 10.0 ** (s21_db / 20.0);
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      if (selftest.preamp_signal(code | (1 << bit_index), rfin, rfout) > CMP_OFFSET_V)
        code = code | (1 << bit_index);
    return code;
  endfunction

  task automatic set_tone(input real s21_db);
    rfin_v = incident_v * 10.0 ** (MATCH_5G_DB / 20.0);
    rfout_v = incident_v * 10.0 ** (s21_db / 20.0);
  endtask

  task automatic check_idle(input string when);
    if (mute !== 1'b0 || az_det !== 1'b1 || az_cmp !== 1'b1 || strobe !== 1'b0 || dac !== 32'd0 || sdo !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: not idle (dac %h mute %b az_det %b az_cmp %b strobe %b sdo %b done %b)",
                     when, dac, mute, az_det, az_cmp, strobe, sdo, done));
  endtask

  // ONE SEQUENCE
  // test_en rises offset_ns from the rising edge after next and falls once the code is out.
  // Edges are counted from that rising edge, and sdo is read mid-cycle after the five edges from done.
  task automatic run_sequence(input real offset_ns, output int code, output int done_at);
    int edges;
    real edge_time;
    logic bit_value;
    code = 0;
    done_at = -1;
    runs++;

    @(posedge clk);
    edge_time = $realtime + PERIOD;
    #(PERIOD + offset_ns) test_en = 1'b1;
    for (int count = 0; count < DONE_EDGE + 8 && done_at < 0; count++) begin
      @(posedge clk);
      edges = $rtoi(($realtime - edge_time) / PERIOD + 0.5);
      #(PERIOD / 2);
      if (done === 1'b1) done_at = edges;
      else if (done !== 1'b0) fail("done unknown");
    end

    if (done_at < 0) begin
      fail("done never rose");
      code = -1;
    end else begin
      for (int k = 0; k < 5; k++) begin
        if (k > 0) begin
          @(posedge clk);
          #(PERIOD / 2);
        end
        bit_value = sdo;
        if (bit_value !== 1'b0 && bit_value !== 1'b1) begin
          fail($sformatf("sdo bit %0d unknown", k));
          code = -1;
        end
        if (done !== 1'b1) fail($sformatf("done fell during bit %0d", k));
        if (code >= 0) code = (code << 1) | bit_value;
      end
    end

    @(negedge clk) test_en = 1'b0;
    repeat (SYNC + 2) @(negedge clk);
    check_idle("after test_en fell");
  endtask

  task automatic check_code(input real s21_db, input string what);
    int code, done_at, want;
    set_tone(s21_db);
    want = expected_code(s21_db);
    run_sequence(-1.0, code, done_at);
    if (code != want) fail($sformatf("%s: S21 %0.3f dB gave code %0d, want %0d", what, s21_db, code, want));
    if (done_at != DONE_EDGE) fail($sformatf("%s: done rose %0d edges after test_en, want %0d", what, done_at, DONE_EDGE));
  endtask

  // TEST_EN ACROSS THE CLOCK EDGE
  // Before the edge the sequence starts from it, after it from the next; at the edge either
  task automatic check_offset(input real offset_ns, input real s21_db);
    int code, done_at, want;
    set_tone(s21_db);
    want = expected_code(s21_db);
    run_sequence(offset_ns, code, done_at);
    $display("offset %0.3f ns: code %0d, done after %0d edges", offset_ns, code, done_at);
    if (code != want) fail($sformatf("test_en %0.3f ns from the edge: code %0d, want %0d", offset_ns, code, want));
    if (offset_ns < 0.0 && done_at != DONE_EDGE
        || offset_ns > 0.0 && done_at != DONE_EDGE + 1
        || offset_ns == 0.0 && done_at != DONE_EDGE && done_at != DONE_EDGE + 1)
      fail($sformatf("test_en %0.3f ns from the edge: done after %0d edges", offset_ns, done_at));
  endtask

  // ABORTED SEQUENCE
  task automatic run_aborted(input int cycles, input real s21_db);
    set_tone(s21_db);
    @(negedge clk) test_en = 1'b1;
    repeat (SYNC + cycles) @(negedge clk);
    test_en = 1'b0;
    repeat (SYNC + 2) @(negedge clk);
    check_idle($sformatf("test_en dropped at step %0d", cycles));
    repeat (2) @(negedge clk);
  endtask

  initial begin
    void'($value$plusargs("corner=%s", corner));
    incident_v = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (TONE_DBM / 10.0));
    find_edges();
    $display("top_code = %0d", top_code);

    #(2 * PERIOD + 1.0);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check_idle("after reset");

    // Either side of every edge that the tone can reach
    for (int n = 1; n <= top_code; n++) begin
      check_code(edge_db[n] - STEP_DB, $sformatf("below the edge of code %0d", n));
      check_code(edge_db[n] + STEP_DB, $sformatf("above the edge of code %0d", n));
    end

    // Ends of the range
    check_code(-10.0, "no gain");
    check_code(3.0, "below the range");
    check_code(19.5, "top of the range");
    check_code(30.0, "above the range");

    // test_en across the clock edge
    check_offset(-2.0, 11.0);
    check_offset(-0.5, 11.0);
    check_offset(-0.01, 11.0);
    check_offset(0.0, 11.0);
    check_offset(0.01, 11.0);
    check_offset(0.5, 11.0);
    check_offset(2.0, 11.0);
    check_offset(0.0, edge_db[15] + STEP_DB);
    check_offset(0.01, edge_db[15] - STEP_DB);

    // test_en dropped in the settle, a trial, at a strobe and in the shift, each followed by a whole run
    run_aborted(10, 19.0);
    check_code(6.0, "after an abort in the settle");
    run_aborted(SETTLE + 2 * TRIAL + 3, 19.0);
    check_code(6.0, "after an abort with the taps muted");
    run_aborted(SETTLE + 4 * TRIAL + 11, 19.0);
    check_code(6.0, "after an abort at the last strobe");
    run_aborted(SETTLE + 5 * TRIAL + 2, 19.0);
    check_code(6.0, "after an abort in the shift");

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
