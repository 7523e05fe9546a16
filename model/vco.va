// Behavioural oscillator of pll_vco: a phase integrator.
//   f(t)     = f_c + K * (V(vctrl) - v_c)
//   phase(t) = f_c * t + idt(K * (V(vctrl) - v_c)) + phase0      [cycles]
//   V(out)   = vdd/2 * (1 + tanh(k_edge * sin(2 pi phase)))
// Only the excess phase over f_c is an integrator state, so the state stays within a few cycles and
// the simulator's relative tolerances act on it, not on thousands of accumulated cycles.
// OpenVAF is continuous-time only: no cross, timer, transition, idtmod or absdelay here.
`include "constants.vams"
`include "disciplines.vams"

module vco(vctrl, out);
    inout vctrl, out;
    electrical vctrl, out;

    parameter real f_c = 6e9 from (0:inf);       // frequency at vctrl = v_c [Hz]
    parameter real K = 5e9;                      // gain [Hz/V]
    parameter real v_c = 0.35;                   // control voltage of f_c [V]
    parameter real vdd = 0.7 from (0:inf);       // output swing [V]
    // edge sharpness of the output shaping; not named k: ngspice reads model parameters without
    // case, so k would set K
    parameter real k_edge = 8 from (0:inf);
    parameter real phase0 = 0;                   // phase at t = 0 [cycles]

    real excess, phase;

    analog begin
        excess = idt(K * (V(vctrl) - v_c), 0.0);
        phase = f_c * $abstime + excess + phase0;
        I(vctrl) <+ 0;
        V(out) <+ 0.5 * vdd * (1 + tanh(k_edge * sin(2 * `M_PI * phase)));
    end
endmodule
