* jabfwd step model: divided oscillator and the detector and pump's net charge, for the loop bench's phase step

* DIVIDED OSCILLATOR
* A quadrature pair at w = 2 pi f / n, with f in GHz on the node f, and its radius held at 1:
*   dx/dt = -w y + w (1 - x^2 - y^2) x / 2,   dy/dt = w x + w (1 - x^2 - y^2) y / 2
* fb rises as x crosses zero upwards, so x = 1 and y = 0 put the first fb edge at 3/4 of a period.
.subckt dividedosc f fb x y params: n=32 high=1.2 sharpness=20
Bw w 0 V = 6.283185307 * v(f) / n
Bx 0 x I = 1e-9 * (-v(w) * 1e9 * v(y) + 0.5 * v(w) * 1e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))
Cx x 0 1e-9
By 0 y I = 1e-9 * (v(w) * 1e9 * v(x) + 0.5 * v(w) * 1e9 * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))
Cy y 0 1e-9
Bfb fb 0 V = 0.5 * high * (1 + tanh(sharpness * v(x)))
.ends dividedosc

* NET CHARGE OF THE DETECTOR AND PUMP
* Q(e) is the net charge per cycle against phase error that the transistor detector and pump deliver on the
* pfdcp bench. The node s integrates up - dn (0 to 1) in ns, so during a net pulse it is the error reached
* so far, and the pump gives dQ/de at s, which adds up to Q(e) - Q(0) over the pulse. s returns to zero once
* both pulses have ended. Q(0), the kick at zero error, is given as its mean current q0 * fref.
* The slopes g1 to g12 hold between the errors e1 to e13 (ns), and the end slopes carry on beyond them.
* pwl leads its expression, because ngspice refuses brace values in a pwl that follows an operator.
.subckt netchargepump up dn out params: fref=250e6 q0=0 d=5e-5
+ e1=-0.1 e2=-0.05 e3=-0.02 e4=-0.01 e5=-0.005 e6=-0.002 e7=0 e8=0.002 e9=0.005 e10=0.01 e11=0.02 e12=0.05 e13=0.1
+ g1=200u g2=200u g3=200u g4=200u g5=200u g6=200u g7=200u g8=200u g9=200u g10=200u g11=200u g12=200u
Bs 0 s I = 1e-3 * (v(up) - v(dn)) - 0.1 * v(s) * (1 - v(up)) * (1 - v(dn))
Cs s 0 1p
Bpump 0 out I = pwl(v(s), {e1 - 1}, {g1}, {e2 - d}, {g1}, {e2 + d}, {g2}, {e3 - d}, {g2},
+ {e3 + d}, {g3}, {e4 - d}, {g3}, {e4 + d}, {g4}, {e5 - d}, {g4}, {e5 + d}, {g5}, {e6 - d}, {g5}, {e6 + d},
+ {g6}, {e7 - d}, {g6}, {e7 + d}, {g7}, {e8 - d}, {g7}, {e8 + d}, {g8}, {e9 - d}, {g8}, {e9 + d}, {g9},
+ {e10 - d}, {g9}, {e10 + d}, {g10}, {e11 - d}, {g10}, {e11 + d}, {g11}, {e12 - d}, {g11}, {e12 + d}, {g12},
+ {e13 + 1}, {g12}) * (v(up) - v(dn))
Ikick 0 out {q0 * fref}
.ends netchargepump
