// Behavioural model of the front-end in one gain mode, fitted at one corner.
`include "constants.vams"
`include "disciplines.vams"

module orobal_model(rfin, lop, lon, ifp, ifn);
  inout rfin, lop, lon, ifp, ifn;
  electrical rfin, lop, lon, ifp, ifn;
  electrical sense;                    // input voltage with the front-end's own noise

  // INPUT
  parameter real gin = 20e-3 from (0:inf);       // input conductance (S)
  parameter real cin = 0 from [0:inf);           // input capacitance (F)
  parameter real noise_density = 0 from [0:inf); // input-referred noise voltage (V^2/Hz)

  // GAIN AND COMPRESSION
  parameter real gm = 10e-3 from (0:inf);        // input voltage to IF short-circuit current (A/V)
  parameter real i_knee = 1e-3 from (0:inf);     // tanh knee of the compressing pair (A)

  // LO SWITCHING
  parameter real clo = 0 from [0:inf);           // LO pin capacitance (F)
  parameter real lo_gain = 1 from (0:inf);       // LO pin to switch-gate differential (V/V)
  parameter real v_lo = 0.1 from (0:inf);        // tanh knee of the switching quad (V)

  // IF OUTPUT
  parameter real rout = 800 from (0:inf);        // differential output resistance (ohm)
  parameter real cout = 0 from [0:inf);          // differential output capacitance (F)
  parameter real vcm = 0.75;                     // IF common mode (V)

  real i_rf, steer;

  analog begin
    I(rfin) <+ gin * V(rfin) + cin * ddt(V(rfin));
    V(sense) <+ V(rfin) + white_noise(noise_density, "input");

    i_rf = i_knee * tanh(gm * V(sense) / i_knee);
    steer = tanh(lo_gain * (V(lop) - V(lon)) / v_lo);

    I(lop) <+ clo * ddt(V(lop));
    I(lon) <+ clo * ddt(V(lon));

    // Each side holds half of rout and twice cout, so both hold between ifp and ifn.
    I(ifp) <+ (V(ifp) - vcm) / (rout / 2) + 2 * cout * ddt(V(ifp)) - i_rf * steer;
    I(ifn) <+ (V(ifn) - vcm) / (rout / 2) + 2 * cout * ddt(V(ifn)) + i_rf * steer;
  end
endmodule
