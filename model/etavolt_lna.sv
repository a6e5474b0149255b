// Etavolt real-number model

`timescale 1ns / 1ps

module etavolt_lna #(
`include "etavolt_lna_tt.svh"
  parameter real IC1_SKEW = 0.0
) (
  input  logic [3:0] trim,
  input  real vdd, vcc,
  input  real temp_c,
  input  real freq_hz,
  input  real pin_dbm,
  output real icc,
  output real s21_re, s21_im, s21_db, nf_db, pout_dbm
);

  localparam real PI = 3.14159265358979;
  localparam real CHARGE = 1.602176634e-19;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T_REFERENCE = 290.0;
  localparam real Z0 = 50.0;

  // nodes of the small-signal network
  localparam int PIN = 0, RFIN = 1, EMIT1 = 2, TANK = 3, B2 = 4, E2 = 5, EMIT = 6, RFOUT = 7, POUT = 8;
  localparam int NODES = 9;
  localparam int GROUND = -1;

  real yr [0:NODES-1][0:NODES-1];
  real yi [0:NODES-1][0:NODES-1];
  real ar [0:NODES-1][0:NODES];
  real ai [0:NODES-1][0:NODES];
  real br [0:NODES-1];
  real bi [0:NODES-1];
  real xr [0:NODES-1];
  real xi [0:NODES-1];
  real to_pout_r [0:NODES-1];
  real to_pout_i [0:NODES-1];
  real to_pin_r [0:NODES-1];
  real to_pin_i [0:NODES-1];

  real s11_re, s11_im, s22_re, s22_im;
  real ic1, ic2, gm1, gm2, thermal_voltage, kelvin;

  // complex helpers
  task divide(input real nr, ni, dr, di, output real qr, qi);
    real d;
    d = dr * dr + di * di;
    qr = (nr * dr + ni * di) / d;
    qi = (ni * dr - nr * di) / d;
  endtask

  task multiply(input real pr, pi, qr, qi, output real rr, ri);
    rr = pr * qr - pi * qi;
    ri = pr * qi + pi * qr;
  endtask

  function real magnitude2(input real re, im);
    return re * re + im * im;
  endfunction

  // stamps
  task shunt(input int node, input real gr, gi);
    if (node != GROUND) begin
      yr[node][node] += gr;
      yi[node][node] += gi;
    end
  endtask

  task series(input int a, b, input real gr, gi);
    shunt(a, gr, gi);
    shunt(b, gr, gi);
    if (a != GROUND && b != GROUND) begin
      yr[a][b] -= gr;  yi[a][b] -= gi;
      yr[b][a] -= gr;  yi[b][a] -= gi;
    end
  endtask

  task transfer(input int row, col, input real gr, gi);
    yr[row][col] += gr;
    yi[row][col] += gi;
  endtask

  task series_impedance(input int a, b, input real zr, zi);
    real gr, gi;
    divide(1.0, 0.0, zr, zi, gr, gi);
    series(a, b, gr, gi);
  endtask

  // solve Y x = b, or Y' x = b for transposed, by Gaussian elimination with pivoting
  task solve_network(input bit transposed);
    int pivot;
    real best, fr, fi, tr, ti;
    for (int i = 0; i < NODES; i++) begin
      for (int j = 0; j < NODES; j++) begin
        ar[i][j] = transposed ? yr[j][i] : yr[i][j];
        ai[i][j] = transposed ? yi[j][i] : yi[i][j];
      end
      ar[i][NODES] = br[i];
      ai[i][NODES] = bi[i];
    end
    for (int k = 0; k < NODES; k++) begin
      pivot = k;
      best = magnitude2(ar[k][k], ai[k][k]);
      for (int i = k + 1; i < NODES; i++)
        if (magnitude2(ar[i][k], ai[i][k]) > best) begin
          pivot = i;
          best = magnitude2(ar[i][k], ai[i][k]);
        end
      for (int j = 0; j <= NODES; j++) begin
        tr = ar[k][j];  ti = ai[k][j];
        ar[k][j] = ar[pivot][j];  ai[k][j] = ai[pivot][j];
        ar[pivot][j] = tr;  ai[pivot][j] = ti;
      end
      for (int i = k + 1; i < NODES; i++) begin
        divide(ar[i][k], ai[i][k], ar[k][k], ai[k][k], fr, fi);
        for (int j = k; j <= NODES; j++) begin
          multiply(fr, fi, ar[k][j], ai[k][j], tr, ti);
          ar[i][j] -= tr;
          ai[i][j] -= ti;
        end
      end
    end
    for (int i = NODES - 1; i >= 0; i--) begin
      tr = ar[i][NODES];
      ti = ai[i][NODES];
      for (int j = i + 1; j < NODES; j++) begin
        multiply(ar[i][j], ai[i][j], xr[j], xi[j], fr, fi);
        tr -= fr;
        ti -= fi;
      end
      divide(tr, ti, ar[i][i], ai[i][i], xr[i], xi[i]);
    end
  endtask

  task clear_source;
    for (int i = 0; i < NODES; i++) begin
      br[i] = 0.0;
      bi[i] = 0.0;
    end
  endtask

  // bias: IC1 and IC2 against code, supply and temperature
  function real dac_scale(input logic [3:0] code);
    return 1.0 + DAC_W0 * code[0] + DAC_W1 * code[1] + DAC_W2 * code[2] + DAC_W3 * code[3];
  endfunction

  function real collector_current(input logic [3:0] code, input real supply, collector_supply, celsius);
    real shift, step;
    shift = celsius - TEMP_FIT;
    step = supply - VDD_FIT;
    return IC1_CODE0 * dac_scale(code) * (1.0 + TC1_IC1 * shift + TC2_IC1 * shift * shift)
           * (1.0 + KVDD_IC1 * step + KVDD2_IC1 * step * step + KVCC_IC1 * (collector_supply - VCC_FIT))
           * (1.0 + IC1_SKEW);
  endfunction

  // The follower's reference has DAC cells of its own, which leave saturation as their
  // current rises or VDD falls, so IC2 is quadratic in the iref_cb DAC's step.
  function real follower_scale(input logic [3:0] code);
    real step;
    step = dac_scale(code) - 1.0;
    return 1.0 + KDAC_IC2 * step + KDAC2_IC2 * step * step;
  endfunction

  function real follower_current(input logic [3:0] code, input real supply, collector_supply, celsius);
    real shift, step;
    shift = celsius - TEMP_FIT;
    step = supply - VDD_FIT;
    return IC2_CODE0 * follower_scale(code) * (1.0 + TC1_IC2 * shift + TC2_IC2 * shift * shift)
           * (1.0 + KVDD_IC2 * step + KVDD2_IC2 * step * step + KVCC_IC2 * (collector_supply - VCC_FIT));
  endfunction

  // fundamental gain of a class-A current that clips at zero
  function real clip_gain(input real amplitude, bias);
    real ratio;
    if (amplitude <= bias) return 1.0;
    ratio = bias / amplitude;
    return 0.5 + ($asin(ratio) + ratio * $sqrt(1.0 - ratio * ratio)) / PI;
  endfunction

  task evaluate;
    real omega, zr, zi, er, ei, yce_r, yce_i, hr, hi;
    real ye1_r, ye1_i, zle1_r, zle1_i, zlc1_r, zlc1_i, zle2_r, zle2_i, zser_r, zser_i;
    real signal_out, noise_out, source_out, source_amplitude, ie1, ie2, gain1, gain2;

    // An unknown trim word gives NaN on every output, so that no comparison downstream passes.
    if ($isunknown(trim)) begin
      icc = $sqrt(-1.0);
      ic2 = icc;
      s21_re = icc;
      s21_im = icc;
      s21_db = icc;
      nf_db = icc;
      pout_dbm = icc;
      return;
    end

    // bias point
    ic1 = collector_current(trim, vdd, vcc, temp_c);
    icc = ic1;
    ic2 = follower_current(trim, vdd, vcc, temp_c);
    kelvin = temp_c + 273.15;
    thermal_voltage = BOLTZMANN * kelvin / CHARGE;
    gm1 = ic1 / thermal_voltage;
    gm2 = ic2 / (thermal_voltage + R_DEG2 * ic2);
    omega = 2.0 * PI * freq_hz;

    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++) begin
        yr[i][j] = 0.0;
        yi[i][j] = 0.0;
      end

    // ports, 50 ohm each side
    shunt(PIN, 1.0 / Z0, 0.0);
    shunt(POUT, 1.0 / Z0, 0.0);

    // input pad, bump and DC block
    series(PIN, RFIN, 0.0, -1.0 / (omega * L_BUMP));
    shunt(RFIN, 0.0, omega * (C_PAD + C_RFIN));
    series(RFIN, EMIT1, 0.0, omega * C_DC);

    // L_E1 to the bypassed foot
    divide(R_E1, 0.0, 1.0, omega * R_E1 * C_F1, zr, zi);
    zle1_r = R_LE1 + zr;
    zle1_i = omega * L_E1 + zi;
    series_impedance(EMIT1, GROUND, zle1_r, zle1_i);

    // Q1 emitter admittance and transfer to the tank
    ye1_r = K_E1 * gm1;
    ye1_i = omega * C_E1;
    shunt(EMIT1, ye1_r, ye1_i);
    divide(-gm1 * A0_1, 0.0, 1.0, freq_hz / F_A1, yce_r, yce_i);
    transfer(TANK, EMIT1, yce_r, yce_i);
    transfer(EMIT1, TANK, G_EC1, omega * C_EC1);

    // tank: L_C1 with its loss, output conductance and capacitance
    zlc1_r = R_LC1;
    zlc1_i = omega * L_C1;
    series_impedance(TANK, GROUND, zlc1_r, zlc1_i);
    shunt(TANK, G_C1, omega * C_TANK);

    // follower: C_IN and R_S with the base resistance, Q2, R_O
    zser_r = R_SB2;
    zser_i = -1.0 / (omega * C_IN);
    series_impedance(TANK, B2, zser_r, zser_i);
    shunt(B2, G_B2, omega * C_B2);
    series(B2, E2, G_PI2, omega * C_PI2);
    transfer(E2, B2, -gm2, 0.0);
    transfer(E2, E2, gm2, 0.0);
    shunt(E2, G_E2, omega * C_E2);
    series(E2, EMIT, 1.0 / R_O, 0.0);

    // L_E2 to its foot, C_OUT, output pad and bump
    divide(R_E2, 0.0, 1.0, omega * R_E2 * C_F2, zr, zi);
    zle2_r = R_LE2 + zr;
    zle2_i = omega * L_E2 + zi;
    series_impedance(EMIT, GROUND, zle2_r, zle2_i);
    series(EMIT, RFOUT, 0.0, omega * C_OUT);
    shunt(RFOUT, 0.0, omega * (C_PAD + C_RFOUT));
    series(RFOUT, POUT, 0.0, -1.0 / (omega * L_BUMP));

    // transfer to each port from every node, by the transposed system
    clear_source();
    br[POUT] = 1.0;
    solve_network(1'b1);
    for (int i = 0; i < NODES; i++) begin
      to_pout_r[i] = xr[i];
      to_pout_i[i] = xi[i];
    end
    clear_source();
    br[PIN] = 1.0;
    solve_network(1'b1);
    for (int i = 0; i < NODES; i++) begin
      to_pin_r[i] = xr[i];
      to_pin_i[i] = xi[i];
    end

    // S-parameters from the port impedances
    s21_re = 2.0 * to_pout_r[PIN] / Z0;
    s21_im = 2.0 * to_pout_i[PIN] / Z0;
    s11_re = 2.0 * to_pin_r[PIN] / Z0 - 1.0;
    s11_im = 2.0 * to_pin_i[PIN] / Z0;
    s22_re = 2.0 * to_pout_r[POUT] / Z0 - 1.0;
    s22_im = 2.0 * to_pout_i[POUT] / Z0;
    s21_db = 10.0 * $log10(magnitude2(s21_re, s21_im));

    // noise at v(pout), source at 290 K, devices at the die temperature, load noiseless
    source_out = 4.0 * BOLTZMANN * T_REFERENCE / Z0 * magnitude2(to_pout_r[PIN], to_pout_i[PIN]);
    noise_out = source_out;
    // Q1 collector shot noise, tank to emitter
    noise_out += 2.0 * CHARGE * ic1 * magnitude2(to_pout_r[EMIT1] - to_pout_r[TANK], to_pout_i[EMIT1] - to_pout_i[TANK]);
    // Q1 base shot noise
    noise_out += 2.0 * CHARGE * ic1 / BETA1 * magnitude2(to_pout_r[EMIT1], to_pout_i[EMIT1]);
    // Q1 base resistance, seen by the emitter and the collector together
    multiply(ye1_r, ye1_i, to_pout_r[EMIT1], to_pout_i[EMIT1], hr, hi);
    multiply(yce_r, yce_i, to_pout_r[TANK], to_pout_i[TANK], er, ei);
    noise_out += 4.0 * BOLTZMANN * kelvin * RB1 * magnitude2(hr + er, hi + ei);
    // inductor losses
    divide(to_pout_r[EMIT1], to_pout_i[EMIT1], zle1_r, zle1_i, hr, hi);
    noise_out += 4.0 * BOLTZMANN * kelvin * R_LE1 * magnitude2(hr, hi);
    divide(to_pout_r[TANK], to_pout_i[TANK], zlc1_r, zlc1_i, hr, hi);
    noise_out += 4.0 * BOLTZMANN * kelvin * R_LC1 * magnitude2(hr, hi);
    divide(to_pout_r[EMIT], to_pout_i[EMIT], zle2_r, zle2_i, hr, hi);
    noise_out += 4.0 * BOLTZMANN * kelvin * R_LE2 * magnitude2(hr, hi);
    // R_S and Q2's base resistance
    divide(to_pout_r[B2] - to_pout_r[TANK], to_pout_i[B2] - to_pout_i[TANK], zser_r, zser_i, hr, hi);
    noise_out += 4.0 * BOLTZMANN * kelvin * R_SB2 * magnitude2(hr, hi);
    // Q2 collector and base shot noise
    noise_out += 2.0 * CHARGE * ic2 * magnitude2(to_pout_r[E2], to_pout_i[E2]);
    noise_out += 2.0 * CHARGE * ic2 / BETA2 * magnitude2(to_pout_r[B2], to_pout_i[B2]);
    // R_O
    noise_out += 4.0 * BOLTZMANN * kelvin / R_O
                 * magnitude2(to_pout_r[EMIT] - to_pout_r[E2], to_pout_i[EMIT] - to_pout_i[E2]);
    nf_db = 10.0 * $log10(noise_out / source_out);

    // compression of Q1's and Q2's signal currents against their bias
    source_amplitude = $sqrt(8.0 * Z0 * 1.0e-3 * 10.0 ** (pin_dbm / 10.0));
    clear_source();
    br[PIN] = source_amplitude / Z0;
    solve_network(1'b0);
    multiply(ye1_r, ye1_i, xr[EMIT1], xi[EMIT1], hr, hi);
    ie1 = $sqrt(magnitude2(hr, hi));
    gain1 = clip_gain(ie1, ic1);
    ie2 = $sqrt(magnitude2(xr[E2] - xr[EMIT], xi[E2] - xi[EMIT])) / R_O * gain1;
    gain2 = clip_gain(ie2, ic2);
    signal_out = magnitude2(xr[POUT], xi[POUT]) * gain1 * gain1 * gain2 * gain2;
    pout_dbm = 10.0 * $log10(signal_out / (2.0 * Z0) / 1.0e-3);
  endtask

  // evaluate once the inputs' initial values have landed, then on every change
  initial #0 evaluate();
  always @(trim, vdd, vcc, temp_c, freq_hz, pin_dbm) evaluate();

endmodule
