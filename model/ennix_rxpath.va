// Ennix receive path, behavioural model

`include "disciplines.vams"
`include "constants.vams"

module ennix_rxpath(ANT_P, ANT_N, OUT_P, OUT_N, RXEN, BAND, VDD18, VSS);
    inout ANT_P, ANT_N, OUT_P, OUT_N, RXEN, BAND, VDD18, VSS;
    electrical ANT_P, ANT_N, OUT_P, OUT_N, RXEN, BAND, VDD18, VSS;

    // V(IIN) is the input branch current in amperes, V(VSER) the voltage
    // across the input's series capacitor and V(VNOISE) the input-referred
    // noise voltage.
    electrical IIN, VSER, VNOISE;

    // Rx, band 0
    parameter real rin_rx0 = 78.0 from (0:inf);
    parameter real xin_rx0 = 21.0;
    parameter real gm_rx0 = 8.5e-3;
    parameter real c3_rx0 = -4.6;
    parameter real c5_rx0 = -41.0;
    parameter real psat_rx0 = 0.12 from (0:inf);
    parameter real vn_rx0 = 0.83e-9 from [0:inf);

    // Rx, band 1
    parameter real rin_rx1 = 85.0 from (0:inf);
    parameter real xin_rx1 = 18.5;
    parameter real gm_rx1 = 8.4e-3;
    parameter real c3_rx1 = -4.5;
    parameter real c5_rx1 = -33.0;
    parameter real psat_rx1 = 0.12 from (0:inf);
    parameter real vn_rx1 = 0.84e-9 from [0:inf);

    // Tx, band 0
    parameter real rin_tx0 = 3.5 from (0:inf);
    parameter real xin_tx0 = -150.0;
    parameter real gm_tx0 = 0.13e-3;
    parameter real c3_tx0 = -1.0e-3;
    parameter real c5_tx0 = 0.0;
    parameter real psat_tx0 = 1.0e3 from (0:inf);
    parameter real vn_tx0 = 53.0e-9 from [0:inf);

    // Tx, band 1
    parameter real rin_tx1 = 2.9 from (0:inf);
    parameter real xin_tx1 = -127.0;
    parameter real gm_tx1 = 0.16e-3;
    parameter real c3_tx1 = -1.6e-3;
    parameter real c5_tx1 = 0.0;
    parameter real psat_tx1 = 1.0e3 from (0:inf);
    parameter real vn_tx1 = 44.0e-9 from [0:inf);

    // Shared
    parameter real fc0 = 2.0e9 from (0:inf);
    parameter real fc1 = 2.4e9 from (0:inf);
    parameter real rout = 2270.0 from (0:inf);
    parameter real cout = 23.0e-15 from [0:inf);
    parameter real vocm = 1.0;
    parameter real idd_rx = 1.5e-3 from [0:inf);
    parameter real idd_tx = 1.5e-3 from [0:inf);
    parameter real vsel = 0.05 from (0:inf);
    parameter real vdd_on = 1.0 from (0:inf);
    parameter real rpull = 200.0e3 from (0:inf);

    // The series capacitor's node leaks at 1/s so that it has a DC solution
    // when no set has a capacitive reactance. At 2 GHz this is 1e-10 of its
    // impedance.
    localparam real leak = 1.0;

    real half, on, select_rx, rx, band1;
    real w_rx0, w_rx1, w_tx0, w_tx1;
    real rin, inductance, elastance, gm, c3, c5, psat, vn;
    real v, slope, vpeak, u, p;

    analog begin
        // Select the set, Rx and band 1 when above mid-supply
        // Without VDD18 the level shifter holds Tx, so Rx and band 1 also need the supply.
        half = V(VDD18, VSS) / 2.0;
        on = 0.5 * (1.0 + tanh((V(VDD18, VSS) - vdd_on) / vsel));
        select_rx = 0.5 * (1.0 + tanh((V(RXEN, VSS) - half) / vsel));
        rx = on * select_rx;
        band1 = on * 0.5 * (1.0 + tanh((V(BAND, VSS) - half) / vsel));
        w_rx0 = rx * (1.0 - band1);
        w_rx1 = rx * band1;
        w_tx0 = (1.0 - rx) * (1.0 - band1);
        w_tx1 = (1.0 - rx) * band1;

        // Blend the four sets
        rin = w_rx0 * rin_rx0 + w_rx1 * rin_rx1 + w_tx0 * rin_tx0 + w_tx1 * rin_tx1;
        inductance = w_rx0 * max(xin_rx0, 0.0) / (2.0 * `M_PI * fc0)
                   + w_rx1 * max(xin_rx1, 0.0) / (2.0 * `M_PI * fc1)
                   + w_tx0 * max(xin_tx0, 0.0) / (2.0 * `M_PI * fc0)
                   + w_tx1 * max(xin_tx1, 0.0) / (2.0 * `M_PI * fc1);
        elastance = w_rx0 * max(-xin_rx0, 0.0) * 2.0 * `M_PI * fc0
                  + w_rx1 * max(-xin_rx1, 0.0) * 2.0 * `M_PI * fc1
                  + w_tx0 * max(-xin_tx0, 0.0) * 2.0 * `M_PI * fc0
                  + w_tx1 * max(-xin_tx1, 0.0) * 2.0 * `M_PI * fc1;
        gm = w_rx0 * gm_rx0 + w_rx1 * gm_rx1 + w_tx0 * gm_tx0 + w_tx1 * gm_tx1;
        c3 = w_rx0 * c3_rx0 + w_rx1 * c3_rx1 + w_tx0 * c3_tx0 + w_tx1 * c3_tx1;
        c5 = w_rx0 * c5_rx0 + w_rx1 * c5_rx1 + w_tx0 * c5_tx0 + w_tx1 * c5_tx1;
        psat = w_rx0 * psat_rx0 + w_rx1 * psat_rx1 + w_tx0 * psat_tx0 + w_tx1 * psat_tx1;
        vn = w_rx0 * vn_rx0 + w_rx1 * vn_rx1 + w_tx0 * vn_tx0 + w_tx1 * vn_tx1;

        // Input, rin in series with L = xin / w or C = 1 / (w |xin|)
        I(ANT_P, ANT_N) <+ V(IIN, VSS);
        I(IIN, VSS) <+ rin * V(IIN, VSS) + inductance * ddt(V(IIN, VSS)) + V(VSER, VSS)
                       - V(ANT_P, ANT_N);
        I(VSER, VSS) <+ ddt(V(VSER, VSS)) + leak * V(VSER, VSS) - elastance * V(IIN, VSS);

        // Input-referred noise, on its own 1 ohm node
        I(VNOISE, VSS) <+ V(VNOISE, VSS);
        I(VNOISE, VSS) <+ white_noise(vn * vn, "vn");

        // Hold the polynomial at its first peak, where 1 + 3 c3 v^2 + 5 c5 v^4
        // reaches zero, so that it never folds back, then clamp it at psat
        v = V(ANT_P, ANT_N) + V(VNOISE, VSS);
        slope = 9.0 * c3 * c3 - 20.0 * c5;
        if (slope >= 0.0 && sqrt(slope) > 3.0 * c3) begin
            vpeak = sqrt(2.0 / (sqrt(slope) - 3.0 * c3));
            u = min(max(v, -vpeak), vpeak);
        end else begin
            u = v;
        end
        p = u + c3 * u * u * u + c5 * u * u * u * u * u;
        p = min(max(p, -psat), psat);

        // Output, gm p(v) into rout and cout about vocm
        I(OUT_N, OUT_P) <+ gm * p;
        I(OUT_P, VSS) <+ (V(OUT_P, VSS) - vocm) / (rout / 2.0);
        I(OUT_N, VSS) <+ (V(OUT_N, VSS) - vocm) / (rout / 2.0);
        I(OUT_P, OUT_N) <+ cout * ddt(V(OUT_P, OUT_N));

        // Supply and the RXEN pull-down
        I(VDD18, VSS) <+ on * (select_rx * idd_rx + (1.0 - select_rx) * idd_tx);
        I(RXEN, VSS) <+ V(RXEN, VSS) / rpull;
    end
endmodule
