// Phase-domain oscillator seen through the feedback divider.
`include "disciplines.vams"
`include "constants.vams"

module fbosc(vctrl, b0, b1, b2, b3, temp, fb, x, y);
  input vctrl, b0, b1, b2, b3, temp;
  output fb;
  inout x, y;
  electrical vctrl, b0, b1, b2, b3, temp, fb, x, y;

  // (fscale / f)^2 = sum a_j v^j + sum c_k b_k + B / 15 (d1 v + d2 v^2), v = (vctrl - 0.55) / 0.35
  parameter real fscale = 8e9;
  parameter real a0 = 1;
  parameter real a1 = 0;
  parameter real a2 = 0;
  parameter real a3 = 0;
  parameter real a4 = 0;
  parameter real a5 = 0;
  parameter real c0 = 0;
  parameter real c1 = 0;
  parameter real c2 = 0;
  parameter real c3 = 0;
  parameter real d1 = 0;
  parameter real d2 = 0;
  parameter real vlow = 0.18;     // fitted range of vctrl, held flat outside
  parameter real vhigh = 0.92;
  parameter real tref = 27;      // temperature of the fit, C
  parameter real tc1 = 0;         // 1/K about tref
  parameter real tc2 = 0;         // 1/K^2
  parameter real k0 = 0;         // settled frequency over the fitted law: 1 + k0 + k1 (vctrl - vk)
  parameter real k1 = 0;
  parameter real vk = 0.55;
  parameter real n = 32;
  parameter real high = 1.2;      // fb level
  parameter real sharpness = 20;  // fb edge per unit of x
  parameter real hold = 1;        // amplitude restoring rate, per radian

  real band, v, dt, inverse, f, w, r2;

  analog begin
    band = V(b0) + 2 * V(b1) + 4 * V(b2) + 8 * V(b3);
    v = (min(max(V(vctrl), vlow), vhigh) - 0.55) / 0.35;
    dt = V(temp) - tref;
    inverse = a0 + v * (a1 + v * (a2 + v * (a3 + v * (a4 + v * a5))))
      + c0 * V(b0) + c1 * V(b1) + c2 * V(b2) + c3 * V(b3)
      + band / 15 * v * (d1 + v * d2);
    f = fscale / sqrt(max(inverse, 0.25)) * (1 + dt * (tc1 + dt * tc2))
      * (1 + k0 + k1 * (min(max(V(vctrl), vlow), vhigh) - vk));
    w = 2 * `M_PI * f / n;

    // Quadrature pair with its radius held at 1, so the state stays bounded
    r2 = V(x) * V(x) + V(y) * V(y);
    I(x) <+ ddt(V(x)) / w + V(y) - 0.5 * hold * (1 - r2) * V(x);
    I(y) <+ ddt(V(y)) / w - V(x) - 0.5 * hold * (1 - r2) * V(y);

    V(fb) <+ 0.5 * high * (1 + tanh(sharpness * V(x)));
  end
endmodule
