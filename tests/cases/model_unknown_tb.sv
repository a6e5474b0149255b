// Unknown trim word on the model

`timescale 1ns / 1ps

module model_unknown_tb;
  logic [3:0] trim;
  real icc, s21_re, s21_im, s21_db, nf_db, pout_dbm;

  etavolt_lna dut (
    .trim(trim), .vdd(1.2), .vcc(1.2), .temp_c(27.0), .freq_hz(28e9), .pin_dbm(-40.0),
    .icc(icc), .s21_re(s21_re), .s21_im(s21_im), .s21_db(s21_db), .nf_db(nf_db), .pout_dbm(pout_dbm)
  );

  initial begin
    trim = 4'b1x10;
    #1 $display("unknown icc=%g s21_db=%g", icc, s21_db);
    trim = 4'b0111;
    #1 $display("known icc=%g s21_db=%g", icc, s21_db);
    $finish;
  end
endmodule
