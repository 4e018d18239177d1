// Code against S21 through the whole model, one sequence a point.
`timescale 1ns / 1ps

module tb_model_codes;

  localparam real PERIOD = 5.0;
  localparam real TONE_HZ = 5e9;
  localparam real TONE_DBM = -35.0;
  localparam real FIRST_DB = 4.0;
  localparam real LAST_DB = 19.5;
  localparam real STEP_DB = 0.05;
  localparam int  SYNC = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic sdo, done;
  real  tone_hz = TONE_HZ;
  real  tone_dbm = TONE_DBM;

  string corner = "unnamed";
  string path;
  int    file;

  kobra_model dut (
    .clk(clk), .rst_n(rst_n), .test_en(test_en),
    .tone_hz(tone_hz), .tone_dbm(tone_dbm), .sdo(sdo), .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ONE SEQUENCE
  // Returns -1 if done never rises or a bit is unknown
  task automatic read_code(output int code);
    int waited = 0;
    code = 0;
    @(negedge clk) test_en = 1'b1;
    while (done !== 1'b1 && waited < 120) begin
      @(negedge clk);
      waited++;
    end
    if (done !== 1'b1) code = -1;
    for (int k = 0; k < 5 && code >= 0; k++) begin
      if (k > 0) @(negedge clk);
      if (sdo !== 1'b0 && sdo !== 1'b1) code = -1;
      else code = (code << 1) | sdo;
    end
    test_en = 1'b0;
    repeat (SYNC + 3) @(negedge clk);
  endtask

  initial begin
    real plain_db, s21_db, gain_db;
    int code, points;

    void'($value$plusargs("corner=%s", corner));
    if (!$value$plusargs("csv=%s", path)) $fatal(1, "no +csv= path");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "corner,s21_db,code,gain_db,error_db");

    #(2 * PERIOD + 1.0);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // S21 of the amplifier as fitted, then shifted onto each point of the sweep
    plain_db = 20.0 * $log10(dut.rfout_v / dut.incident_v);
    points = $rtoi((LAST_DB - FIRST_DB) / STEP_DB + 0.5) + 1;
    for (int point = 0; point < points; point++) begin
      dut.gain_shift_db = FIRST_DB + STEP_DB * point - plain_db;
      #1;
      s21_db = 20.0 * $log10(dut.rfout_shifted_v / dut.incident_v);
      read_code(code);
      if (code < 0) $fatal(1, "no code at S21 %0.3f dB", s21_db);
      gain_db = 4.25 + 0.5 * code;
      $fdisplay(file, "%s,%0.3f,%0d,%0.2f,%0.3f", corner, s21_db, code, gain_db, gain_db - s21_db);
    end

    $fclose(file);
    $display("points = %0d", points);
    $finish;
  end

endmodule
