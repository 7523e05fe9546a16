// Behavioural loop filter of pll_lf: series R and C1 from vctrl to gnd, shunt C2 from vctrl to gnd.
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
`include "constants.vams"
`include "disciplines.vams"

module lf(vctrl, gnd);
    inout vctrl, gnd;
    electrical vctrl, gnd, mid;

    parameter real R = 7e3 from (0:inf);         // series resistor [Ohm]
    parameter real C1 = 13.5e-12 from (0:inf);   // series capacitor [F]
    parameter real C2 = 0.45e-12 from (0:inf);   // shunt capacitor [F]

    analog begin
        I(vctrl, mid) <+ V(vctrl, mid) / R;
        I(mid, gnd) <+ C1 * ddt(V(mid, gnd));
        I(vctrl, gnd) <+ C2 * ddt(V(vctrl, gnd));
    end
endmodule
