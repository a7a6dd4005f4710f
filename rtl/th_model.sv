// th_model: real-number model of th_core, the fully differential flip-around track-and-hold
// (same pins as ip/th_core.sp: analog pins as real, phases as logic). Not synthesisable; runs in
// Icarus Verilog (iverilog -g2012).
//
// Every parameter is set by the generated include th_model_params.svh, which the model bench
// (python/model_bench.py, python/model_params.py) writes in its run folder from the block
// benches of one corner; each line there names its source. Symbols (differential volts):
//
// Track (p1, p1e high), reset: outp = outn = vcm + ocm (vod = 0).
// Sample, at p1e's fall:
//     V = (inp - inn) + n_s sd_samp                      n_s ~ N(0, 1), seeded $dist_normal
//     sd_samp^2 = P_samp = 2 kT/Cs (1 + Cp/Cs)           (noise bench)
// Hold, tau = t - t(p2 rise) - t_on                      t_on: flip switch turn-on (switch deck)
//     tau < 0:  vod = 0
//     the flip switches close: vod jumps to k_ff V (charge through Cs in series with Cp)
//     e0 = V (1 - k_ff), the error left for the OTA; sgn = sign(e0)
//     large signal: the input pair's current I_slew tanh(v_in/V_lin) into C_Leff, the loop
//     single-pole at its gain-bandwidth K = beta w_u (loop bench):
//         de/dtau = -SR tanh(e/E_lin),  E_lin = SR/K   (SR = I_slew/C_Leff, slew deck)
//         e(tau) = sgn E_lin asinh(sinh(|e0|/E_lin) exp(-K tau))
//         (slewing at SR while |e| >> E_lin); tau_s, the end of slewing, where |e| = E_rel,
//         the error at which the slew deck's open-loop drive is released (E_rel = E_lin)
//     linear closed loop, its modes the roots q_k of 1 + T(s) of the loop bench's fitted T,
//     from tau_h where |e| = E_hand = E_lin/2 (tanh within 8 % of linear):
//         |e0| <= E_hand: e(tau) = e0 sum_k b_k exp(q_k tau)                    (step modes)
//         else:           e(tau) = sgn E_hand sum_k a_k exp(q_k (tau - tau_h))  (post-slew modes)
//         both mode sets sum to 1 at their start
//     booster recovery (design review R6), from the release of the open-loop slew deck:
//         y_d(u) = sgn sum_j S_j(tau_s) [R(u - j dt) - R(u - (j+1) dt)],  u = tau - tau_s > 0
//         S_j = dvod/dt after the open-loop return to balance (I_d/C_Leff) less the linear
//         loop's own continuation, bin j of dt; interpolated in tau_s between the releases of
//         the 0.4 V and 0.8 V steps, linear to 0 below the 0.4 V one (no slewing: no recovery)
//         R(t) = t/(1 + T0) + sum_k g_k (1 - exp(q_k t)) for t > 0, else 0: the closed loop's
//         output for a unit step of dvod/dt at the output, g_k = res_k/q_k^2
//     held value and finite gain: vod = H0(V) (V - e) + y_d + offset + n_h sd_hold
//         H0(V) = 1/(1 + (1/T0)(1 + a3 (V/0.6)^2)), T0 = A0 beta (ac bench, noise bench Cp);
//         a3 from the ac bench's gain at +/-0.3 V a side (the model's only static nonlinearity)
//         n_h ~ N(0, 1) drawn once a hold, sd_hold^2 = P_hold (noise bench)
//     output CM: vcm + ocm (loop bench operating point)
// Modes are complex (q_re + j q_im, coefficients likewise); each sum runs over both members of
// a conjugate pair and takes the real part.
// Plusargs: +noise=0|1 (default 1), +seed=N (default 1), +dt_ns=X (output update step, 0.1).
// Not modelled: the charge injected when p1's switches open (the transistors' output moves
// 18 mV at tt between p1's fall and p2's rise for the 0.8 V step), the switches' resistance
// in the hold, the output CM's own settling, mismatch; vdd, vss and iref are not read.
`timescale 1ns / 1fs

module th_model (
    input  real  vdd,
    input  real  vss,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    input  real  vcm,
    input  real  iref,
    input  logic p1,
    input  logic p1e,
    input  logic p2,
    input  logic rst
);
  localparam int NMAX = 32;       // modes at most
  localparam int BMAX = 64;       // disturbance bins at most

  // ---- parameters (th_model_params.svh) ----
  integer n_q, n_bin;
  real q_re[0:NMAX-1], q_im[0:NMAX-1];
  real b_re[0:NMAX-1], b_im[0:NMAX-1];
  real a_re[0:NMAX-1], a_im[0:NMAX-1];
  real g_re[0:NMAX-1], g_im[0:NMAX-1];
  real s_ref[0:BMAX-1], s_half[0:BMAX-1];
  real t_on, k_ff, sr, e_lin, e_rel, e_hand, k_gbw, a3, inv_1pt0, ts_ref, ts_half, dt_bin;
  real offset, ocm, sd_samp, sd_hold;

  // ---- state ----
  integer seed, noise_on, k;
  real dt_ns;
  real v_s;                 // sampled differential value
  real vod, e0, sgn, tau_s, tau_h, n_hold, h0v;
  real t_hold;              // p2's rise [s]
  real s_now[0:BMAX-1];     // disturbance bins of this hold
  real s_sum;               // their sum
  real gd_re[0:NMAX-1], gd_im[0:NMAX-1];   // their modal sum past the last bin
  logic holding;

  initial begin
    for (k = 0; k < NMAX; k = k + 1) begin
      q_re[k] = 0.0; q_im[k] = 0.0;
      b_re[k] = 0.0; b_im[k] = 0.0; a_re[k] = 0.0; a_im[k] = 0.0; g_re[k] = 0.0; g_im[k] = 0.0;
    end
    for (k = 0; k < BMAX; k = k + 1) begin
      s_ref[k] = 0.0; s_half[k] = 0.0; s_now[k] = 0.0;
    end
    `include "th_model_params.svh"
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    if (!$value$plusargs("dt_ns=%f", dt_ns)) dt_ns = 0.1;
    v_s = 0.0; vod = 0.0; n_hold = 0.0; holding = 1'b0;
    if (!(dt_ns > 0.0)) $fatal(1, "th_model: +dt_ns must be positive");
    // output update: every dt_ns; reset (rst or p1) puts vod at 0, the hold follows hold_vod
    forever begin
      #(dt_ns);
      if (rst || p1) vod = 0.0;
      else if (holding) vod = hold_vod($realtime * 1.0e-9 - t_hold - t_on);
      outp = vcm + ocm + 0.5 * vod;
      outn = vcm + ocm - 0.5 * vod;
    end
  end

  function automatic real fabs(input real x);
    fabs = (x < 0.0) ? -x : x;
  endfunction

  function automatic real gauss();
    // N(0, 1) from the seeded $dist_normal (integer, standard deviation 1e6)
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Re(c exp(q t)), c = cr + j ci, q = qr + j qi
  function automatic real cexp_re(input real cr, input real ci, input real qr, input real qi,
                                  input real t);
    cexp_re = $exp(qr * t) * (cr * $cos(qi * t) - ci * $sin(qi * t));
  endfunction

  // R(t): closed-loop output for a unit step of dvod/dt injected at t = 0
  function automatic real resp_r(input real t);
    integer i;
    real r;
    if (t <= 0.0) return 0.0;
    r = t * inv_1pt0;
    for (i = 0; i < n_q; i = i + 1)
      r = r + g_re[i] - cexp_re(g_re[i], g_im[i], q_re[i], q_im[i], t);
    return r;
  endfunction

  // the linear loop's error, by mode set
  function automatic real modes(input integer set, input real t);
    integer i;
    real s;
    s = 0.0;
    for (i = 0; i < n_q; i = i + 1)
      if (set == 0) s = s + cexp_re(b_re[i], b_im[i], q_re[i], q_im[i], t);
      else          s = s + cexp_re(a_re[i], a_im[i], q_re[i], q_im[i], t);
    return s;
  endfunction

  // vod of the hold at tau [s] after the switch turn-on
  function automatic real hold_vod(input real tau);
    integer j;
    real e, yd, u;
    if (tau < 0.0) return 0.0;
    yd = 0.0;
    if (fabs(e0) <= e_hand) begin
      e = e0 * modes(0, tau);
    end else if (tau < tau_h) begin
      e = sgn * e_lin * $asinh($sinh(fabs(e0) / e_lin) * $exp(-k_gbw * tau));
    end else begin
      e = sgn * e_hand * modes(1, tau - tau_h);
    end
    if (tau_s > 0.0 && tau > tau_s) begin
      u = tau - tau_s;
      if (u < n_bin * dt_bin) begin
        for (j = 0; j < n_bin; j = j + 1)
          if (s_now[j] != 0.0)
            yd = yd + s_now[j] * (resp_r(u - j * dt_bin) - resp_r(u - (j + 1) * dt_bin));
      end else begin
        // past the last bin the same sum is modal: the bins' charge over (1 + T0) and
        // sum_k Re(G_k exp(q_k (u - n_bin dt))), G_k from p2's rise
        yd = s_sum * dt_bin * inv_1pt0;
        for (j = 0; j < n_q; j = j + 1)
          yd = yd + cexp_re(gd_re[j], gd_im[j], q_re[j], q_im[j], u - n_bin * dt_bin);
      end
      yd = sgn * yd;
    end
    return h0v * (v_s - e) + yd + offset + n_hold;
  endfunction

  // ---- phases ----
  always @(negedge p1e) begin
    if (!rst) begin
      v_s = (inp - inn);
      if (noise_on != 0) v_s = v_s + sd_samp * gauss();
    end
  end

  always @(posedge p2) begin
    real w, sr_acc, si_acc, x0, x1;
    integer j, k2;
    t_hold = $realtime * 1.0e-9;
    e0 = v_s * (1.0 - k_ff);
    sgn = (e0 >= 0.0) ? 1.0 : -1.0;
    tau_s = (fabs(e0) > e_rel) ? $ln($sinh(fabs(e0) / e_lin) / $sinh(e_rel / e_lin)) / k_gbw : 0.0;
    tau_h = (fabs(e0) > e_hand) ? $ln($sinh(fabs(e0) / e_lin) / $sinh(e_hand / e_lin)) / k_gbw : 0.0;
    h0v = 1.0 / (1.0 + inv_1pt0 * (1.0 + a3 * (v_s / 0.6) * (v_s / 0.6)));
    n_hold = (noise_on != 0) ? sd_hold * gauss() : 0.0;
    // disturbance bins for this slewing time: 0 without slewing, linear in tau_s up to the
    // 0.4 V release, between the two releases, the 0.8 V release's beyond it
    for (j = 0; j < n_bin; j = j + 1) begin
      if (tau_s <= 0.0) s_now[j] = 0.0;
      else if (tau_s <= ts_half) s_now[j] = s_half[j] * tau_s / ts_half;
      else if (tau_s <= ts_ref) begin
        w = (tau_s - ts_half) / (ts_ref - ts_half);
        s_now[j] = s_half[j] + w * (s_ref[j] - s_half[j]);
      end else s_now[j] = s_ref[j];
    end
    // G_k = g_k sum_j S_j (exp(q_k (t_end - (j+1) dt)) - exp(q_k (t_end - j dt))), t_end = n_bin dt
    s_sum = 0.0;
    for (j = 0; j < n_bin; j = j + 1) s_sum = s_sum + s_now[j];
    for (k2 = 0; k2 < n_q; k2 = k2 + 1) begin
      sr_acc = 0.0; si_acc = 0.0;
      for (j = 0; j < n_bin; j = j + 1) begin
        x1 = (n_bin - j - 1) * dt_bin;
        x0 = (n_bin - j) * dt_bin;
        sr_acc = sr_acc + s_now[j] * ($exp(q_re[k2] * x1) * $cos(q_im[k2] * x1)
                                      - $exp(q_re[k2] * x0) * $cos(q_im[k2] * x0));
        si_acc = si_acc + s_now[j] * ($exp(q_re[k2] * x1) * $sin(q_im[k2] * x1)
                                      - $exp(q_re[k2] * x0) * $sin(q_im[k2] * x0));
      end
      gd_re[k2] = g_re[k2] * sr_acc - g_im[k2] * si_acc;
      gd_im[k2] = g_re[k2] * si_acc + g_im[k2] * sr_acc;
    end
    holding = 1'b1;
  end

  always @(negedge p2) holding = 1'b0;

endmodule
