`include "disciplines.vams"

module pipwake_filter(VCTRL, INNER, VSS);
    inout VCTRL, INNER, VSS;
    electrical VCTRL, INNER, VSS;

    parameter real r1 = 9e3 from (0:inf);
    parameter real c1 = 56e-12 from (0:inf);
    parameter real c2 = 1.6e-12 from [0:inf);

    // INNER is a port so that a deck can set its initial voltage
    analog begin
        I(VCTRL, INNER) <+ V(VCTRL, INNER) / r1;
        I(INNER, VSS) <+ ddt(c1 * V(INNER, VSS));
        I(VCTRL, VSS) <+ ddt(c2 * V(VCTRL, VSS));
    end
endmodule
