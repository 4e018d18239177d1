// Drives kobra_amp through a list of tones and levels and writes what it gives.
module model_tb;
  real tone_hz, incident_v, rfin_v, rfout_v;
  real hz, dbm;
  integer points, results, fields;

  kobra_amp amp (.tone_hz(tone_hz), .incident_v(incident_v), .rfin_v(rfin_v), .rfout_v(rfout_v));

  initial begin
    points = $fopen("model_points.txt", "r");
    results = $fopen("model_results.txt", "w");
    if (points == 0 || results == 0) begin
      $display("model_tb: cannot open model_points.txt or model_results.txt");
      $fatal(1);
    end
    while (!$feof(points)) begin
      fields = $fscanf(points, "%f %f\n", hz, dbm);
      if (fields != 2) begin
        $display("model_tb: unreadable line in model_points.txt");
        $fatal(1);
      end
      tone_hz = hz;
      incident_v = $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
      #1;
      $fdisplay(results, "%.9e %.6f %.9e %.9e %.9e", hz, dbm, amp.s21_db(hz), rfin_v, rfout_v);
    end
    $fclose(points);
    $fclose(results);
    $finish;
  end
endmodule
