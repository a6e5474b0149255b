// Etavolt model at a list of points

`timescale 1ns / 1ps

module etavolt_lna_points;

  logic [3:0] trim;
  real vdd, vcc, temp_c, freq_hz, pin_dbm;
  real icc, s21_re, s21_im, s21_db, nf_db, pout_dbm;
  string points_path, results_path;
  int points, results, count, code, line;

  etavolt_lna dut (
    .trim(trim), .vdd(vdd), .vcc(vcc), .temp_c(temp_c), .freq_hz(freq_hz), .pin_dbm(pin_dbm),
    .icc(icc), .s21_re(s21_re), .s21_im(s21_im), .s21_db(s21_db), .nf_db(nf_db), .pout_dbm(pout_dbm)
  );

  initial begin
    // open the point list and the result file
    if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("results=%s", results_path)) begin
      $display("error: give +points=FILE and +results=FILE");
      $finish(1);
    end
    points = $fopen(points_path, "r");
    if (points == 0) begin
      $display("error: %s cannot be read", points_path);
      $finish(1);
    end
    results = $fopen(results_path, "w");
    $fdisplay(results, "code vdd vcc temp_c freq_hz pin_dbm icc ic2 s21_re s21_im s21_db s22_re s22_im s11_re s11_im nf_db pout_dbm");

    // evaluate one line at a time: code vdd vcc temp_c freq_hz pin_dbm
    line = 0;
    while (!$feof(points)) begin
      count = $fscanf(points, "%d %f %f %f %f %f\n", code, vdd, vcc, temp_c, freq_hz, pin_dbm);
      line++;
      if (count == -1) break;
      if (count != 6) begin
        $display("error: %s line %0d holds %0d of 6 numbers", points_path, line, count);
        $finish(1);
      end
      trim = code[3:0];
      #1;
      $fdisplay(results, "%0d %.6g %.6g %.6g %.9g %.6g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g %.9g",
                code, vdd, vcc, temp_c, freq_hz, pin_dbm, icc, dut.ic2, s21_re, s21_im, s21_db,
                dut.s22_re, dut.s22_im, dut.s11_re, dut.s11_im, nf_db, pout_dbm);
    end
    $fclose(results);
    $finish;
  end

endmodule
