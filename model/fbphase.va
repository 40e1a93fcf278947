// Feedback phase of the behavioural oscillator and divider chain.
`include "disciplines.vams"
`include "constants.vams"

module fbphase(ckp, ckn, rst_n, vhigh, vss, drive, phase, armed);
  input ckp, ckn, rst_n, vhigh, vss;
  output drive;
  inout phase, armed;
  electrical ckp, ckn, rst_n, vhigh, vss, drive, phase, armed;

  parameter real n = 32;
  parameter real scale = 0.1;         // V a GHz on ckp and ckn
  parameter real fcentre = 8e9;       // Hz, origin of the phase state
  parameter real delay = 0;           // s, from the tank's edge to drive's
  parameter real sharpness = 40;      // drive's edge per unit of the cosine
  parameter real arming = 1e-10;      // s

  real f, w, centre, angle, wave, running, low;

  analog begin
    f = 0.5 * (V(ckp, vss) + V(ckn, vss)) / scale * 1e9;
    w = 2 * `M_PI * f / n;
    centre = 2 * `M_PI * fcentre / n;

    // The state holds the divided phase less centre x t, which stays within a few radians in a loop near
    // lock. A phase integrated whole would grow past 300 rad in a run and lose its edges to the node
    // tolerance, and a rotating pair would take the trapezoidal rule's frequency error at long steps.
    I(phase) <+ 1e-9 * (ddt(V(phase)) - (w - centre)) + 1e-21 * V(phase);
    angle = centre * $abstime + V(phase);
    wave = cos(angle - w * delay);

    // Armed in the low half after reset, so that release makes no edge
    running = 0.5 * (1 + tanh(50 * (V(rst_n, vss) / max(V(vhigh, vss), 0.1) - 0.5)));
    low = 0.5 * (1 - tanh(20 * (wave + 0.5)));
    I(armed) <+ 1e-9 * (ddt(V(armed)) - (running * low * (1 - V(armed)) - (1 - running) * V(armed)) / arming)
      + 1e-21 * V(armed);

    V(drive, vss) <+ V(vhigh, vss) * V(armed) * 0.5 * (1 + tanh(sharpness * wave));
  end
endmodule
