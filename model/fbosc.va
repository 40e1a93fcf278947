// Phase-domain oscillator seen through the feedback divider.
`include "disciplines.vams"
`include "constants.vams"

module fbosc(vctrl, b0, b1, b2, b3, temp, fb, x, y);
  input vctrl, b0, b1, b2, b3, temp;
  output fb;
  inout x, y;
  electrical vctrl, b0, b1, b2, b3, temp, fb, x, y;

  // f = sum a_ij b^i v^j, b = (B - 7.5) / 7.5, v = (vctrl - 0.55) / 0.35
  parameter real a00 = 7.9e9;
  parameter real a01 = 0;
  parameter real a02 = 0;
  parameter real a03 = 0;
  parameter real a10 = 0;
  parameter real a11 = 0;
  parameter real a12 = 0;
  parameter real a13 = 0;
  parameter real a20 = 0;
  parameter real a21 = 0;
  parameter real a22 = 0;
  parameter real a23 = 0;
  parameter real tc1 = 0;         // 1/K about 27 C
  parameter real tc2 = 0;         // 1/K^2
  parameter real n = 32;
  parameter real high = 1.2;      // fb level
  parameter real sharpness = 20;  // fb edge per unit of x
  parameter real hold = 1;        // amplitude restoring rate, per radian

  real band, b, v, dt, f, w, r2;

  analog begin
    band = V(b0) + 2 * V(b1) + 4 * V(b2) + 8 * V(b3);
    b = (band - 7.5) / 7.5;
    v = (V(vctrl) - 0.55) / 0.35;
    dt = V(temp) - 27;
    f = (a00 + v * (a01 + v * (a02 + v * a03)))
      + b * (a10 + v * (a11 + v * (a12 + v * a13)))
      + b * b * (a20 + v * (a21 + v * (a22 + v * a23)));
    f = f * (1 + dt * (tc1 + dt * tc2));
    w = 2 * `M_PI * f / n;

    // Quadrature pair with its radius held at 1, so the state stays bounded
    r2 = V(x) * V(x) + V(y) * V(y);
    I(x) <+ ddt(V(x)) / w + V(y) - 0.5 * hold * (1 - r2) * V(x);
    I(y) <+ ddt(V(y)) / w - V(x) - 0.5 * hold * (1 - r2) * V(y);

    V(fb) <+ 0.5 * high * (1 + tanh(sharpness * V(x)));
  end
endmodule
