`include "constants.vams"
`include "disciplines.vams"

module pipwake_oscillator(VCTRL, B0, B1, B2, EN, PHASE, FREQ, VSS);
    inout VCTRL, B0, B1, B2, EN, PHASE, FREQ, VSS;
    electrical VCTRL, B0, B1, B2, EN, PHASE, FREQ, VSS;

    parameter integer modulus = 31 from [1:inf);
    parameter real fref = 250e6 from (0:inf);
    parameter real vdd = 1.2 from (0:inf);
    parameter real c_load = 0 from [0:inf);

    // TUNING CURVE OF EACH BAND
    // OpenVAF takes no parameter arrays, so each band has its own seven.
    parameter real vcentre_0 = 0.6, c0_0 = 7.75e9, c1_0 = -400e6, c2_0 = 0, c3_0 = 0,
        vlow_0 = 0.25, vhigh_0 = 0.95;
    parameter real vcentre_1 = 0.6, c0_1 = 7.75e9, c1_1 = -400e6, c2_1 = 0, c3_1 = 0,
        vlow_1 = 0.25, vhigh_1 = 0.95;
    parameter real vcentre_2 = 0.6, c0_2 = 7.75e9, c1_2 = -400e6, c2_2 = 0, c3_2 = 0,
        vlow_2 = 0.25, vhigh_2 = 0.95;
    parameter real vcentre_3 = 0.6, c0_3 = 7.75e9, c1_3 = -400e6, c2_3 = 0, c3_3 = 0,
        vlow_3 = 0.25, vhigh_3 = 0.95;
    parameter real vcentre_4 = 0.6, c0_4 = 7.75e9, c1_4 = -400e6, c2_4 = 0, c3_4 = 0,
        vlow_4 = 0.25, vhigh_4 = 0.95;
    parameter real vcentre_5 = 0.6, c0_5 = 7.75e9, c1_5 = -400e6, c2_5 = 0, c3_5 = 0,
        vlow_5 = 0.25, vhigh_5 = 0.95;
    parameter real vcentre_6 = 0.6, c0_6 = 7.75e9, c1_6 = -400e6, c2_6 = 0, c3_6 = 0,
        vlow_6 = 0.25, vhigh_6 = 0.95;
    parameter real vcentre_7 = 0.6, c0_7 = 7.75e9, c1_7 = -400e6, c2_7 = 0, c3_7 = 0,
        vlow_7 = 0.25, vhigh_7 = 0.95;

    integer band;
    real vcentre, c0, c1, c2, c3, vlow, vhigh;
    real clamped, x, f, running;

    analog begin
        // band code
        band = (V(B0, VSS) > vdd / 2 ? 1 : 0) + (V(B1, VSS) > vdd / 2 ? 2 : 0)
            + (V(B2, VSS) > vdd / 2 ? 4 : 0);
        case (band)
            0: begin
                vcentre = vcentre_0; c0 = c0_0; c1 = c1_0; c2 = c2_0; c3 = c3_0;
                vlow = vlow_0; vhigh = vhigh_0;
            end
            1: begin
                vcentre = vcentre_1; c0 = c0_1; c1 = c1_1; c2 = c2_1; c3 = c3_1;
                vlow = vlow_1; vhigh = vhigh_1;
            end
            2: begin
                vcentre = vcentre_2; c0 = c0_2; c1 = c1_2; c2 = c2_2; c3 = c3_2;
                vlow = vlow_2; vhigh = vhigh_2;
            end
            3: begin
                vcentre = vcentre_3; c0 = c0_3; c1 = c1_3; c2 = c2_3; c3 = c3_3;
                vlow = vlow_3; vhigh = vhigh_3;
            end
            4: begin
                vcentre = vcentre_4; c0 = c0_4; c1 = c1_4; c2 = c2_4; c3 = c3_4;
                vlow = vlow_4; vhigh = vhigh_4;
            end
            5: begin
                vcentre = vcentre_5; c0 = c0_5; c1 = c1_5; c2 = c2_5; c3 = c3_5;
                vlow = vlow_5; vhigh = vhigh_5;
            end
            6: begin
                vcentre = vcentre_6; c0 = c0_6; c1 = c1_6; c2 = c2_6; c3 = c3_6;
                vlow = vlow_6; vhigh = vhigh_6;
            end
            7: begin
                vcentre = vcentre_7; c0 = c0_7; c1 = c1_7; c2 = c2_7; c3 = c3_7;
                vlow = vlow_7; vhigh = vhigh_7;
            end
        endcase

        // cubic inside the fitted range, its end slopes outside
        clamped = min(max(V(VCTRL, VSS), vlow), vhigh);
        x = clamped - vcentre;
        f = c0 + c1 * x + c2 * x * x + c3 * x * x * x
            + (c1 + 2 * c2 * x + 3 * c3 * x * x) * (V(VCTRL, VSS) - clamped);

        // excess phase against modulus * fref on a 1 F charge
        // The source is zero at the operating point, where only the deck's .ic sets the phase. With
        // EN low the oscillator is stopped and its phase holds.
        running = V(EN, VSS) > vdd / 2 ? min($abstime * 1e12, 1.0) : 0.0;
        I(PHASE, VSS) <+ ddt(V(PHASE, VSS)) - 2 * `M_PI * (f - modulus * fref) * running;

        V(FREQ, VSS) <+ f * 1e-9;

        // load on VCTRL besides the filter
        I(VCTRL, VSS) <+ ddt(c_load * V(VCTRL, VSS));
    end
endmodule
