// Behavioural model of the kagbioamp neural-recording amplifier.

`include "constants.vams"
`include "disciplines.vams"

module kagbioamp(inp, inn, outp, outn, vref, ibias, settle, vdd, vss);
    inout inp, inn, outp, outn, vref, ibias, settle, vdd, vss;
    electrical inp, inn, outp, outn, vref, ibias, settle, vdd, vss;
    electrical xp, xn;             // OTA inputs
    electrical ota_noise;          // input-referred OTA noise, 1 V for 1 A
    electrical stage;              // differential drive after the second pole
    electrical cm_error;           // common-mode error after its pole
    electrical rectified;          // sense node shift from the sense pseudo-resistors

    // FEEDBACK NETWORK
    parameter real c1 = 216e-12 from (0:inf);      // input capacitor, each side
    parameter real c2 = 2e-12 from (0:inf);        // feedback capacitor, each side
    parameter real cx = 0 from [0:inf);            // other capacitance at xp and xn
    parameter real pr_current = 1e-10 from (0:inf);  // pseudo-resistor across each C2:
    parameter real pr_voltage = 0.2 from (0:inf);    // current limit, knee voltage
    parameter real pr_skew = 0;                      // and asymmetry, 1/V

    // OTA
    parameter real gm = 45e-6 from (0:inf);        // differential transconductance
    parameter real ro = 40e6 from (0:inf);         // output resistance, each side
    parameter real co = 0.5e-12 from [0:inf);      // output capacitance, each side
    parameter real cin = 4e-12 from [0:inf);       // input capacitance, each side
    parameter real fp2 = 10e6 from (0:inf);        // second pole
    parameter real ig = 0;                         // DC current drawn by each input
    parameter real sw = 1e-16 from [0:inf);        // white input noise, V^2/Hz
    parameter real kf = 1e-12 from [0:inf);        // flicker input noise at 1 Hz, V^2/Hz
    parameter real af = 1 from (0:3);              // flicker slope

    // OUTPUT SWING
    parameter real g1 = 0;                         // output conductance polynomial,
    parameter real g2 = 0;                         // times 1/ro, in 1/V, 1/V^2, 1/V^3
    parameter real g3 = 0;
    parameter real swing_high = 0.3 from (0:inf);  // knee over vref
    parameter real swing_low = 0.3 from (0:inf);   // knee under vref
    parameter real knee_high = 0.02 from (0:inf);  // knee widths
    parameter real knee_low = 0.02 from (0:inf);
    parameter real clamp = 100 from [1:inf);       // conductance past the knee, times 1/ro

    // COMMON-MODE LOOP
    parameter real gcm = 20e-6 from (0:inf);       // error transconductance, both outputs
    parameter real fcm = 2e6 from (0:inf);         // error pole
    parameter real sense_tau = 5e-3 from (0:inf);  // sense capacitor over its pseudo-resistor
    parameter real rectify_level = 0 from [0:inf); // sense shift under a differential
    parameter real rectify_voltage = 0.1 from (0:inf);  // output, a (cosh(vd / v0) - 1)

    // PINS
    parameter real idd = 18e-6 from [0:inf);       // supply current
    parameter real vbias = 0.35 from (0:inf);      // ibias pin voltage at 1 uA
    parameter real ron = 100e3 from (0:inf);       // settle switch resistance

    real on, vid, vcm, vp, vn;

    analog begin
        // SETTLE SWITCHES
        // One step for both gate sets, where the circuit opens the C2 gates
        // about 85 us after the vref gates.
        on = 0.5 * (1 + tanh((V(settle, vss) - 0.5 * V(vdd, vss)) / 0.02));
        I(xp, vref) <+ on / ron * V(xp, vref);
        I(xn, vref) <+ on / ron * V(xn, vref);
        I(outn, xp) <+ on / ron * V(outn, xp);
        I(outp, xn) <+ on / ron * V(outp, xn);

        // FEEDBACK NETWORK
        I(inp, xp) <+ c1 * ddt(V(inp, xp));
        I(inn, xn) <+ c1 * ddt(V(inn, xn));
        I(outn, xp) <+ c2 * ddt(V(outn, xp));
        I(outp, xn) <+ c2 * ddt(V(outp, xn));
        I(outn, xp) <+ pr_current * tanh(V(outn, xp) / pr_voltage) * (1 + pr_skew * V(outn, xp));
        I(outp, xn) <+ pr_current * tanh(V(outp, xn) / pr_voltage) * (1 + pr_skew * V(outp, xn));
        I(outn, xp) <+ white_noise(4 * `P_K * $temperature * pr_current / pr_voltage, "pseudo");
        I(outp, xn) <+ white_noise(4 * `P_K * $temperature * pr_current / pr_voltage, "pseudo");

        // OTA INPUTS
        I(xp, vss) <+ (cin + cx) * ddt(V(xp, vss)) + ig;
        I(xn, vss) <+ (cin + cx) * ddt(V(xn, vss)) + ig;
        I(xp, vss) <+ white_noise(2 * `P_Q * abs(ig), "gate");
        I(xn, vss) <+ white_noise(2 * `P_Q * abs(ig), "gate");

        // INPUT-REFERRED OTA NOISE
        I(ota_noise) <+ V(ota_noise);
        I(ota_noise) <+ white_noise(sw, "ota") + flicker_noise(kf, af, "ota");

        // TRANSCONDUCTANCE AND SECOND POLE
        vid = V(xp, xn) + V(ota_noise);
        I(stage) <+ V(stage) - vid;
        I(stage) <+ ddt(V(stage)) / (2 * `M_PI * fp2);
        I(outp, vss) <+ -0.5 * gm * V(stage);
        I(outn, vss) <+ 0.5 * gm * V(stage);

        // OUTPUT LOAD AND SWING
        // The output conductance follows a polynomial in the level and rises
        // to clamp / ro past each knee, as the devices of that branch leave
        // saturation.
        vp = V(outp, vref);
        vn = V(outn, vref);
        I(outp, vss) <+ (vp + g1 * pow(vp, 2) / 2 + g2 * pow(vp, 3) / 3 + g3 * pow(vp, 4) / 4) / ro;
        I(outn, vss) <+ (vn + g1 * pow(vn, 2) / 2 + g2 * pow(vn, 3) / 3 + g3 * pow(vn, 4) / 4) / ro;
        I(outp, vss) <+ co * ddt(V(outp, vss));
        I(outn, vss) <+ co * ddt(V(outn, vss));
        I(outp, vss) <+ clamp / ro * (knee_high * ln(1 + limexp((vp - swing_high) / knee_high))
                                      - knee_low * ln(1 + limexp((-swing_low - vp) / knee_low)));
        I(outn, vss) <+ clamp / ro * (knee_high * ln(1 + limexp((vn - swing_high) / knee_high))
                                      - knee_low * ln(1 + limexp((-swing_low - vn) / knee_low)));

        // COMMON-MODE LOOP
        // The sense pseudo-resistors rectify a large differential output and
        // shift the sense node, which settles through the sense capacitors.
        I(rectified) <+ V(rectified) - rectify_level * (cosh(V(outp, outn) / rectify_voltage) - 1);
        I(rectified) <+ ddt(sense_tau * V(rectified));
        vcm = 0.5 * (V(outp, vss) + V(outn, vss)) - V(vref, vss) + V(rectified);
        I(cm_error) <+ V(cm_error) - vcm;
        I(cm_error) <+ ddt(V(cm_error)) / (2 * `M_PI * fcm);
        I(outp, vss) <+ 0.5 * gcm * V(cm_error);
        I(outn, vss) <+ 0.5 * gcm * V(cm_error);

        // SUPPLY AND BIAS PIN
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ 1e-6 * V(ibias, vss) / vbias;
    end
endmodule
