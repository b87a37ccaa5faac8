// Behavioural model of the stringtrim_ldo regulator, in the loop equations of its plan.
`include "disciplines.vams"
`include "constants.vams"

// FBSTRING is the string's tap and FBAMP the amplifier's input, one net in the regulator, apart for the loop bench.
module stringtrim_ldo_model(VIN, VSS, VOUT, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, FBSTRING, FBAMP);
  inout VIN, VSS, VOUT, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, FBSTRING, FBAMP;
  electrical VIN, VSS, VOUT, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, FBSTRING, FBAMP;
  electrical x, lag, gate, bias, tap;

  // FIRST STAGE
  parameter real gm1 = 28u from (0:inf);          // pair transconductance at balance
  parameter real i_tail = 2u from (0:inf);        // largest output current, pushing or pulling
  parameter real v_offset = 0;                    // input offset, FB side
  // Current into X at balance, an exponential of X whose slope is the output conductance
  parameter real x_rest = 0.48 from (0:inf);      // reference level, X at 10 uA
  parameter real i_rest = 30n;                    // current at that level, less the offset
  parameter real v_rest = 60m from (0:inf);
  parameter real i_rest_offset = 0;
  parameter real c_x = 70f from [0:inf);          // capacitance of X

  // LAG NETWORK
  parameter real r_lag = 375k from (0:inf);
  parameter real c_lag = 7.3p from (0:inf);
  parameter real t_detect = 0.8 from (0:1);       // share of the tail on one side where the detector trips
  parameter real x_ceiling = 0.65 from (0:inf);   // X where the lag ceiling raises WAKE
  parameter real v_ceiling = 10m from (0:inf);    // X swing per unit of its tanh
  // While WAKE is high the sink copy pulls the lag node down through its switch against the feed and the follower.
  parameter real lag_preset = 0.53 from (0:inf);  // lag level where the preset carries nothing
  parameter real preset_feed = 4u from [0:inf);
  parameter real preset_copy = 4u from (0:inf);   // copy current at lag_preset
  parameter real v_copy = 40m from (0:inf);       // lag swing per e-fold of copy current
  parameter real preset_switch = 10u from (0:inf);  // switch's limit on the copy current
  parameter real preset_up = 0.1u from [0:inf);   // follower current at lag_preset
  parameter real v_up = 50m from (0:inf);
  parameter real lag_floor = 0.3 from [0:inf);    // lag level where the floor follower sources i_floor
  parameter real i_floor = 0.2u from [0:inf);
  parameter real v_floor = 40m from (0:inf);      // floor follower slope, n U_T

  // CLASS-AB STAGE
  parameter real i_idle = 4u from (0:inf);        // sink and source at balance
  parameter real x_idle = 0.48 from (0:inf);      // X at balance
  parameter real v_sink = 35m from (0:inf);       // X swing per e-fold of sink current
  parameter real i_source_floor = 3u from (0:inf);  // source once the floating pair has steered
  parameter real v_source = 25m from (0:inf);     // X swing per e-fold of source current over its floor
  parameter real i_limit = 200u from (0:inf);     // sink limit at wake
  parameter real lambda_source = 0.1 from [0:inf);  // the stage's output conductance at GATE, per uA of source
  parameter real vsd_light = 0.7 from (0:inf);    // VIN less GATE at 10 uA, where the source law was taken
  parameter real c_xg = 5f from [0:inf);          // sink gate to drain, X to GATE
  // Currents that the input drives into X and GATE, per volt from the input the fit ran at
  parameter real x_supply = 0;
  parameter real gate_supply = 0;
  parameter real c_gate_supply = 0;
  parameter real vin_fit = 1.8 from (0:inf);

  // GATE NODE AND PASS DEVICE
  parameter real is_pass = 10m from (0:inf);      // EKV specific current, whole pass device
  parameter real vt_pass = 0.5;                   // threshold magnitude
  parameter real n_pass = 1.3 from (1:inf);       // slope factor
  parameter real lambda_pass = 0.2 from [0:inf);  // channel-length modulation (1/V)
  parameter real sigma_pass = 0.03 from [0:inf);  // threshold shift per volt of drain
  parameter real ratio = 40 from (1:inf);         // pass to replica
  parameter real c_gate = 0.3p from (0:inf);      // GATE to VIN
  parameter real c_gd = 0.05p from [0:inf);       // GATE to VOUT
  parameter real g_park = 1m from (0:inf);        // park switch while EN is low

  // STRING AND TAPS
  parameter real beta = 0.5 from (0:1);           // FB over VOUT at code 8
  parameter real r_string = 1.2M from (0:inf);
  parameter real r_tree = 10k from [0:inf);       // tap tree, from the string's tap to FB
  parameter real c_ff = 0.58p from [0:inf);       // feed-forward, VOUT to FB
  parameter real c_fb = 0.58p from [0:inf);       // FB to VSS, with the pair's gates
  parameter real step = 0.004 from (0:inf);       // tap step, share of the output
  parameter real lowest = -0.03;                  // error at code 0

  // REFERENCE
  parameter real t_start = 0.2u from (0:inf);     // bias start time constant

  real ut, enable, running, code, division, vd, t, starved, ceiling, wake, copy, push, pull, u, sink, share, source, vsg, vsd, vp;

  analog function real softplus;
    input z;
    real z;
    begin
      if (z > 40)
        softplus = z;
      else
        softplus = ln(1 + exp(z));
    end
  endfunction

  // tanh held at its limits for large arguments, where exp would overflow inside it
  analog function real clipped_tanh;
    input z;
    real z;
    begin
      if (z > 20)
        clipped_tanh = 1;
      else if (z < -20)
        clipped_tanh = -1;
      else
        clipped_tanh = tanh(z);
    end
  endfunction

  // EKV drain current in units of the specific current. Powers are written as products, since pow() takes its
  // derivative through a logarithm, which is undefined at zero.
  analog function real ekv;
    input vp, vs, vd, ut;
    real vp, vs, vd, ut, forward, reverse;
    begin
      forward = softplus((vp - vs) / (2 * ut));
      reverse = softplus((vp - vd) / (2 * ut));
      ekv = forward * forward - reverse * reverse;
    end
  endfunction

  analog begin
    ut = $vt;

    // ENABLE AND BIAS
    enable = 0.5 * (1 + clipped_tanh((V(EN, VSS) - 0.5 * V(VIN, VSS)) / 50m));
    I(bias, VSS) <+ V(bias, VSS) - enable;
    I(bias, VSS) <+ t_start * ddt(V(bias, VSS));
    running = max(V(bias, VSS), 0);

    // TAP TABLE
    code = (V(TRIM0, VSS) > 0.5 * V(VIN, VSS) ? 1 : 0) + (V(TRIM1, VSS) > 0.5 * V(VIN, VSS) ? 2 : 0)
         + (V(TRIM2, VSS) > 0.5 * V(VIN, VSS) ? 4 : 0) + (V(TRIM3, VSS) > 0.5 * V(VIN, VSS) ? 8 : 0);
    division = beta * (1 + lowest + 8 * step) / (1 + lowest + code * step);
    I(VOUT, tap) <+ V(VOUT, tap) / (r_string * (1 - division));
    I(tap, VSS) <+ V(tap, VSS) / (r_string * division);
    I(tap, FBSTRING) <+ V(tap, FBSTRING) / (r_tree + 1);
    I(VOUT, FBSTRING) <+ c_ff * ddt(V(VOUT, FBSTRING));
    I(FBSTRING, VSS) <+ c_fb * ddt(V(FBSTRING, VSS));

    // FIRST STAGE
    // The mirrors push and pull half the tail each at balance, and each saturates a few U_T from its rail.
    vd = V(VREF, VSS) - V(FBAMP, VSS) - v_offset;
    // The input draws no current. This leak keeps FBAMP defined when the loop bench drives it from a current.
    I(FBAMP, VSS) <+ 1e-12 * V(FBAMP, VSS);
    t = clipped_tanh(gm1 * vd / i_tail);
    push = running * 0.5 * i_tail * (1 + t) * (1 - limexp(-V(VIN, x) / ut));
    pull = running * 0.5 * i_tail * (1 - t) * (1 - limexp(-V(x, VSS) / ut));
    I(x, VSS) <+ pull - push;
    I(x, VSS) <+ -(i_rest * limexp((x_rest - V(x, VSS)) / v_rest) + i_rest_offset);
    I(x, VSS) <+ c_x * ddt(V(x, VSS));
    I(x, VSS) <+ -running * x_supply * (V(VIN, VSS) - vin_fit);
    // clamp while EN is low
    I(x, VSS) <+ (1 - enable) * 10u * V(x, VSS);

    // LAG NETWORK
    // The hold gate opens R_lag while EN is low.
    I(x, lag) <+ enable * V(x, lag) / r_lag + 1e-12 * V(x, lag);
    I(lag, VSS) <+ c_lag * ddt(V(lag, VSS));
    // WAKE rises where the detector sees the tail steered past t_detect, or where X passes the ceiling.
    starved = 0.5 * (1 + clipped_tanh((t * t - t_detect * t_detect) / 0.02));
    ceiling = 0.5 * (1 + clipped_tanh((V(x, VSS) - x_ceiling) / v_ceiling));
    wake = 1 - (1 - starved) * (1 - ceiling);
    copy = preset_copy * limexp((V(lag, VSS) - lag_preset) / v_copy);
    copy = copy * preset_switch / (copy + preset_switch);
    I(lag, VSS) <+ running * wake * (copy - preset_feed - preset_up * limexp((lag_preset - V(lag, VSS)) / v_up));
    I(VIN, lag) <+ running * i_floor * limexp((lag_floor - V(lag, VSS)) / v_floor);

    // CLASS-AB STAGE
    // The floating pair ties sink and source to the idle current at balance. Above it the sink rises as an
    // exponential of X and the source falls to its floor, below it the source rises and the sink falls.
    // The source runs out of drain voltage as GATE nears VIN, and the cascode limits the sink at wake.
    u = V(x, VSS) - x_idle;
    sink = running * i_idle * limexp(u / v_sink);
    share = (sink / i_limit) * (sink / i_limit);
    sink = sink / sqrt(sqrt(1 + share * share));
    source = running * (i_source_floor + (i_idle - i_source_floor) * limexp(-u / v_source))
           * (1 - limexp(-V(VIN, gate) / (2 * ut))) * (1 + lambda_source * (V(VIN, gate) - vsd_light));
    I(gate, VSS) <+ sink;
    I(VIN, gate) <+ source;
    I(x, gate) <+ c_xg * ddt(V(x, gate));
    I(VIN, gate) <+ -running * gate_supply * (V(VIN, VSS) - vin_fit);
    I(VIN, gate) <+ c_gate_supply * ddt(V(VIN, VSS));

    // GATE NODE
    vsg = V(VIN, gate);
    vsd = V(VIN, VOUT);
    vp = (vsg - vt_pass + sigma_pass * vsg) / n_pass;
    I(VIN, gate) <+ is_pass / ratio * ekv(vp, 0, vsg, ut) * (1 + lambda_pass * vsg);
    I(VIN, gate) <+ c_gate * ddt(vsg);
    I(VOUT, gate) <+ c_gd * ddt(V(VOUT, gate));
    I(VIN, gate) <+ (1 - enable) * g_park * vsg;

    // PASS DEVICE
    vp = (vsg - vt_pass + sigma_pass * vsd) / n_pass;
    // The fit can take lambda to zero. A floor of 1 nS, the order of the array's off-state conductance, keeps VOUT
    // from hanging on the pass alone once GATE is parked, where the solver otherwise lost VIN's branch.
    I(VIN, VOUT) <+ is_pass * ekv(vp, 0, vsd, ut) * (1 + lambda_pass * vsd) + 1n * vsd;
  end
endmodule
