// Feedback phase of the behavioural oscillator and divider chain.
`include "disciplines.vams"
`include "constants.vams"

module fbphase(ckp, ckn, rst_n, vhigh, vss, drive, x, y, armed);
  input ckp, ckn, rst_n, vhigh, vss;
  output drive;
  inout x, y, armed;
  electrical ckp, ckn, rst_n, vhigh, vss, drive, x, y, armed;

  parameter real n = 32;
  parameter real scale = 0.1;         // V a GHz on ckp and ckn
  parameter real fcentre = 8e9;       // Hz, about which the pair turns
  parameter real delay = 0;           // s, from the tank's edge to drive's
  parameter real sharpness = 40;      // drive's edge per unit of the cosine
  parameter real arming = 1e-10;      // s
  parameter real restore = 1e8;       // 1/s, the pair's radius held at 1

  real f, w, centre, offset, r, theta, wave, running, low;

  analog begin
    f = 0.5 * (V(ckp, vss) + V(ckn, vss)) / scale * 1e9;
    w = 2 * `M_PI * f / n;
    centre = 2 * `M_PI * fcentre / n;
    offset = w - centre;

    // The pair (x, y) holds the divided phase less centre x t, and turns only at the offset, a few MHz in a
    // loop near lock. So the trapezoidal rule's frequency error stays negligible at long steps, and the state
    // stays bounded, where a phase integrated whole would grow past 300 rad in a run.
    r = sqrt(V(x) * V(x) + V(y) * V(y) + 1e-12);
    I(x) <+ 1e-9 * (ddt(V(x)) + offset * V(y) - restore * (1 - r * r) * V(x));
    I(y) <+ 1e-9 * (ddt(V(y)) - offset * V(x) - restore * (1 - r * r) * V(y));
    theta = centre * $abstime - w * delay;
    wave = (cos(theta) * V(x) - sin(theta) * V(y)) / r;

    // Armed in the low half after reset, so that release makes no edge
    running = 0.5 * (1 + tanh(50 * (V(rst_n, vss) / max(V(vhigh, vss), 0.1) - 0.5)));
    low = 0.5 * (1 - tanh(20 * (wave + 0.5)));
    I(armed) <+ 1e-9 * (ddt(V(armed)) - (running * low * (1 - V(armed)) - (1 - running) * V(armed)) / arming)
      + 1e-21 * V(armed);

    V(drive, vss) <+ V(vhigh, vss) * V(armed) * 0.5 * (1 + tanh(sharpness * wave));
  end
endmodule
