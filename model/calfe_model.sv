// Calibration front end: settling ramp current into C_t, comparator at alpha vref
`include "cretau_model_pkg.svh"
`timescale 1ns / 1ps

module calfe_model
  import cretau_model_pkg::*;
(
  input  real  vref,
  input  logic cal_en,
  input  logic cal_rst,
  input  real  rc_scale,
  output logic cmp
);

  localparam int NEWTON_STEPS = 60;

  realtime enabled_at = 0.0;

  // Ramp voltage t seconds after release, released `since` seconds after cal_en rose:
  // V = I/C (t - tau (exp(-since/tau) - exp(-(since + t)/tau)))
  function automatic real ramp_voltage(real slope, real since, real tau, real t);
    if (tau <= 0.0) return slope * t;
    return slope * (t - tau * ($exp(-since / tau) - $exp(-(since + t) / tau)));
  endfunction

  function automatic real ramp_rate(real slope, real since, real tau, real t);
    if (tau <= 0.0) return slope;
    return slope * (1.0 - $exp(-(since + t) / tau));
  endfunction

  // Ramp time to the threshold in seconds. The ramp is convex, so Newton's method from the settled
  // time steps over the crossing once and then closes on it from above.
  function automatic real ramp_time(real since);
    real current;
    real slope;
    real threshold;
    real tau;
    real t;

    current = param("ramp_ratio") * vref
              / (param("mirror_ratio") * param("rt_units") * param("ru") * rc_scale);
    slope = current / (param("ct_units") * param("cu"));
    threshold = param("alpha") * vref;
    tau = param("vi_tau");
    if (slope <= 0.0 || threshold <= 0.0) $fatal(1, "front end ramp of %g V/s to %g V", slope, threshold);

    t = threshold / slope;
    for (int i = 0; i < NEWTON_STEPS; i++)
      t = t - (ramp_voltage(slope, since, tau, t) - threshold) / ramp_rate(slope, since, tau, t);
    return t;
  endfunction

  initial cmp = 1'b0;

  always @(posedge cal_en) enabled_at = $realtime;

  always @(negedge cal_rst) begin : ramp
    if (cal_en === 1'b1) begin
      #(1.0e9 * (ramp_time(1.0e-9 * ($realtime - enabled_at)) + param("cmp_delay")));
      cmp = 1'b1;
    end
  end

  always @(posedge cal_rst or negedge cal_en) begin
    disable ramp;
    if (cal_rst === 1'b1) cmp = 1'b0;
  end

endmodule
