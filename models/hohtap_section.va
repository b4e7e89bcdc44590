// hohtap second-order section: forward transconductors a1 and a2, the
// narrow feedback transconductor a3 on a1's output, two node capacitances
// and a one-sided copy of a2's mirror current at the tap
`include "disciplines.vams"

module hohtap_section(vin, vout, iout, vdd, vss);
    inout vin, vout, iout, vdd, vss;
    electrical vin, vout, iout, vdd, vss;
    electrical v1, y1, y2, yq;

    // saturation currents
    parameter real i1 = 20n from (0:inf);
    parameter real i2 = 10n from (0:inf);
    parameter real iq = 10n from (0:inf);

    // linear ranges, saturation current over the gm at balance
    parameter real vl1 = 0.15 from (0:inf);
    parameter real vl2 = 0.15 from (0:inf);
    parameter real vlq = 0.065 from (0:inf);

    // each amplifier's current lags its input by its mirror and drain nodes
    parameter real lag1 = 0 from [0:inf);
    parameter real lag2 = 0 from [0:inf);
    parameter real lagq = 0 from [0:inf);

    // node capacitances of v1 and vout
    parameter real c1 = 7p from (0:inf);
    parameter real c2 = 7p from (0:inf);

    // the input gate's capacitance to ground, to v1 and to vout
    parameter real cin = 50f from [0:inf);
    parameter real cin1 = 25f from [0:inf);
    parameter real cin2 = 0 from [0:inf);

    // finite amplifier gain as output conductances, returning to the input level
    parameter real go1 = 0 from [0:inf);
    parameter real go2 = 0 from [0:inf);
    parameter real vcm = 1.14;

    // tap current over a2's mirror current
    parameter real tap_ratio = 0.25 from [0:inf);

    // the lag states are dimensionless, held on a small unit conductance
    localparam real g_state = 1u;

    analog begin
        // lagged and limited amplifier outputs, each within -1 and 1
        I(y1) <+ g_state * (V(y1) + lag1 * ddt(V(y1)) - tanh(V(vin, v1) / vl1));
        I(y2) <+ g_state * (V(y2) + lag2 * ddt(V(y2)) - tanh(V(v1, vout) / vl2));
        I(yq) <+ g_state * (V(yq) + lagq * ddt(V(yq)) - tanh(V(v1, vout) / vlq));

        // first node: a1 forward, a3 positive feedback
        I(v1, vss) <+ c1 * ddt(V(v1, vss)) + go1 * (V(v1, vss) - vcm);
        I(v1, vss) <+ -i1 * V(y1) - iq * V(yq);

        // output node: a2 forward
        I(vout, vss) <+ c2 * ddt(V(vout, vss)) + go2 * (V(vout, vss) - vcm);
        I(vout, vss) <+ -i2 * V(y2);

        // input
        I(vin, vss) <+ cin * ddt(V(vin, vss));
        I(vin, v1) <+ cin1 * ddt(V(vin, v1));
        I(vin, vout) <+ cin2 * ddt(V(vin, vout));

        // tap, a share of a2's mirror side, which never reverses
        I(vdd, iout) <+ tap_ratio * 0.5 * i2 * (1 + V(y2));

        // bias of the three amplifiers
        I(vdd, vss) <+ i1 + i2 + iq;
    end
endmodule
