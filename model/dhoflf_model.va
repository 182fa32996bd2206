// =============================================================================
// dhoflf_model.va      Behavioural FLF model of the dhoflf filter
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Half circuit of the fully differential filter, u and x half the differential
// voltages. A direct resistor brings its state to the summing node as it is,
// and the integrator takes it with a minus sign. A crossed one (the input and
// the chain) brings it inverted.
//
// Each resistor pair, one resistor a side, gives the half circuit the current
// noise 2kT/R, half that of one resistor, so that the differential output
// carries the noise of both sides. The OTA noise parameters are differential
// input-referred densities, a quarter of which reach the half circuit. The
// limits are tanh functions of unit slope at the origin, so the AC and noise
// responses about the rest state are those of the linear model.
module dhoflf_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical s1, s2, s3, s4, s5;      // summing nodes
    electrical m1, m2, m3, m4, m5;      // capacitor side of the series resistors
    electrical w1, w2, w3, w4, w5;      // first OTA pole
    electrical y1, y2, y3, y4, y5;      // linear OTA outputs
    electrical x1, x2, x3, x4, x5;      // states

    // summing network of integrator 1
    parameter real rin  = 35e3 from (0:inf);
    parameter real r11  = 8e3  from (0:inf);
    parameter real r12  = 4.6e3 from (0:inf);
    parameter real r13  = 8e3  from (0:inf);
    parameter real r14  = 13e3 from (0:inf);
    parameter real r15  = 35e3 from (0:inf);

    // chain
    parameter real r2 = 16e3 from (0:inf);
    parameter real r3 = 16e3 from (0:inf);
    parameter real r4 = 16e3 from (0:inf);
    parameter real r5 = 57e3 from (0:inf);

    // integrating capacitors per side and their series resistors
    parameter real c1 = 80e-12 from (0:inf);
    parameter real c2 = 40e-12 from (0:inf);
    parameter real c3 = 40e-12 from (0:inf);
    parameter real c4 = 40e-12 from (0:inf);
    parameter real c5 = 20e-12 from (0:inf);
    parameter real rs1 = 0 from [0:inf);
    parameter real rs2 = 0 from [0:inf);
    parameter real rs3 = 0 from [0:inf);
    parameter real rs4 = 0 from [0:inf);
    parameter real rs5 = 0 from [0:inf);

    // in-place OTA figures: A0 (V/V), wt and p2 (Hz)
    parameter real a01 = 3000 from (0:inf);
    parameter real a02 = 3000 from (0:inf);
    parameter real a03 = 3000 from (0:inf);
    parameter real a04 = 3000 from (0:inf);
    parameter real a05 = 3000 from (0:inf);
    parameter real wt1 = 50e6 from (0:inf);
    parameter real wt2 = 40e6 from (0:inf);
    parameter real wt3 = 30e6 from (0:inf);
    parameter real wt4 = 30e6 from (0:inf);
    parameter real wt5 = 10e6 from (0:inf);
    parameter real p21 = 4e6 from (0:inf);
    parameter real p22 = 6e6 from (0:inf);
    parameter real p23 = 5e6 from (0:inf);
    parameter real p24 = 3e6 from (0:inf);
    parameter real p25 = 2e6 from (0:inf);

    // OTA input noise, differential: white (V^2/Hz), and flicker (V^2 at 1 Hz)
    // falling as 1/f^vnx
    parameter real vnw1 = 0 from [0:inf);
    parameter real vnw2 = 0 from [0:inf);
    parameter real vnw3 = 0 from [0:inf);
    parameter real vnw4 = 0 from [0:inf);
    parameter real vnw5 = 0 from [0:inf);
    parameter real vnf1 = 0 from [0:inf);
    parameter real vnf2 = 0 from [0:inf);
    parameter real vnf3 = 0 from [0:inf);
    parameter real vnf4 = 0 from [0:inf);
    parameter real vnf5 = 0 from [0:inf);
    parameter real vnx1 = 1 from (0:2);     // flicker exponent
    parameter real vnx2 = 1 from (0:2);
    parameter real vnx3 = 1 from (0:2);
    parameter real vnx4 = 1 from (0:2);
    parameter real vnx5 = 1 from (0:2);

    // OTA limits, half-differential volts: output swing about VCM and the
    // input pair's linear range (1 kV leaves the model linear)
    parameter real vsw1 = 1e3 from (0:inf);
    parameter real vsw2 = 1e3 from (0:inf);
    parameter real vsw3 = 1e3 from (0:inf);
    parameter real vsw4 = 1e3 from (0:inf);
    parameter real vsw5 = 1e3 from (0:inf);
    parameter real vlin1 = 1e3 from (0:inf);
    parameter real vlin2 = 1e3 from (0:inf);
    parameter real vlin3 = 1e3 from (0:inf);
    parameter real vlin4 = 1e3 from (0:inf);
    parameter real vlin5 = 1e3 from (0:inf);

    real u, kt2, tau11, tau12, tau13, tau14, tau15, tau21, tau22, tau23, tau24, tau25;

    analog begin
        u = V(inp, inn) / 2;
        kt2 = 2 * `P_K * $temperature;

        // OTA poles, p1 = wt / A0
        tau11 = a01 / (`M_TWO_PI * wt1);  tau21 = 1 / (`M_TWO_PI * p21);
        tau12 = a02 / (`M_TWO_PI * wt2);  tau22 = 1 / (`M_TWO_PI * p22);
        tau13 = a03 / (`M_TWO_PI * wt3);  tau23 = 1 / (`M_TWO_PI * p23);
        tau14 = a04 / (`M_TWO_PI * wt4);  tau24 = 1 / (`M_TWO_PI * p24);
        tau15 = a05 / (`M_TWO_PI * wt5);  tau25 = 1 / (`M_TWO_PI * p25);

        // summing node currents: (weight * y - s) / R, out of the node
        I(s1) <+ (V(s1) + u) / rin
               + (V(s1) - V(x1)) / r11 + (V(s1) - V(x2)) / r12 + (V(s1) - V(x3)) / r13
               + (V(s1) - V(x4)) / r14 + (V(s1) - V(x5)) / r15;
        I(s2) <+ (V(s2) + V(x1)) / r2;
        I(s3) <+ (V(s3) + V(x2)) / r3;
        I(s4) <+ (V(s4) + V(x3)) / r4;
        I(s5) <+ (V(s5) + V(x4)) / r5;

        // resistor noise, one pair of resistors each
        I(s1) <+ white_noise(kt2 / rin, "rin");
        I(s1) <+ white_noise(kt2 / r11, "r11");
        I(s1) <+ white_noise(kt2 / r12, "r12");
        I(s1) <+ white_noise(kt2 / r13, "r13");
        I(s1) <+ white_noise(kt2 / r14, "r14");
        I(s1) <+ white_noise(kt2 / r15, "r15");
        I(s2) <+ white_noise(kt2 / r2, "r2");
        I(s3) <+ white_noise(kt2 / r3, "r3");
        I(s4) <+ white_noise(kt2 / r4, "r4");
        I(s5) <+ white_noise(kt2 / r5, "r5");
        I(s1, m1) <+ white_noise(kt2 / max(rs1, 1e-3), "rs1");
        I(s2, m2) <+ white_noise(kt2 / max(rs2, 1e-3), "rs2");
        I(s3, m3) <+ white_noise(kt2 / max(rs3, 1e-3), "rs3");
        I(s4, m4) <+ white_noise(kt2 / max(rs4, 1e-3), "rs4");
        I(s5, m5) <+ white_noise(kt2 / max(rs5, 1e-3), "rs5");

        // capacitor modules: series resistor, then C to the output
        I(s1, m1) <+ V(s1, m1) / max(rs1, 1e-3);
        I(s2, m2) <+ V(s2, m2) / max(rs2, 1e-3);
        I(s3, m3) <+ V(s3, m3) / max(rs3, 1e-3);
        I(s4, m4) <+ V(s4, m4) / max(rs4, 1e-3);
        I(s5, m5) <+ V(s5, m5) / max(rs5, 1e-3);
        I(m1, x1) <+ c1 * ddt(V(m1, x1));
        I(m2, x2) <+ c2 * ddt(V(m2, x2));
        I(m3, x3) <+ c3 * ddt(V(m3, x3));
        I(m4, x4) <+ c4 * ddt(V(m4, x4));
        I(m5, x5) <+ c5 * ddt(V(m5, x5));

        // OTA: y = -A0 s / ((1 + s tau1)(1 + s tau2)), w is a unit-conductance node
        I(w1) <+ V(w1) + a01 * vlin1 * tanh(V(s1) / vlin1) + tau11 * ddt(V(w1));
        I(w2) <+ V(w2) + a02 * vlin2 * tanh(V(s2) / vlin2) + tau12 * ddt(V(w2));
        I(w3) <+ V(w3) + a03 * vlin3 * tanh(V(s3) / vlin3) + tau13 * ddt(V(w3));
        I(w4) <+ V(w4) + a04 * vlin4 * tanh(V(s4) / vlin4) + tau14 * ddt(V(w4));
        I(w5) <+ V(w5) + a05 * vlin5 * tanh(V(s5) / vlin5) + tau15 * ddt(V(w5));
        V(y1) <+ V(w1) - tau21 * ddt(V(y1));
        V(y2) <+ V(w2) - tau22 * ddt(V(y2));
        V(y3) <+ V(w3) - tau23 * ddt(V(y3));
        V(y4) <+ V(w4) - tau24 * ddt(V(y4));
        V(y5) <+ V(w5) - tau25 * ddt(V(y5));

        // OTA input noise, A0 times a voltage in series with the summing node
        I(w1) <+ white_noise(a01 * a01 * vnw1 / 4, "ota1");
        I(w2) <+ white_noise(a02 * a02 * vnw2 / 4, "ota2");
        I(w3) <+ white_noise(a03 * a03 * vnw3 / 4, "ota3");
        I(w4) <+ white_noise(a04 * a04 * vnw4 / 4, "ota4");
        I(w5) <+ white_noise(a05 * a05 * vnw5 / 4, "ota5");
        I(w1) <+ flicker_noise(a01 * a01 * vnf1 / 4, vnx1, "ota1_flicker");
        I(w2) <+ flicker_noise(a02 * a02 * vnf2 / 4, vnx2, "ota2_flicker");
        I(w3) <+ flicker_noise(a03 * a03 * vnf3 / 4, vnx3, "ota3_flicker");
        I(w4) <+ flicker_noise(a04 * a04 * vnf4 / 4, vnx4, "ota4_flicker");
        I(w5) <+ flicker_noise(a05 * a05 * vnf5 / 4, vnx5, "ota5_flicker");

        // soft output limits
        V(x1) <+ vsw1 * tanh(V(y1) / vsw1);
        V(x2) <+ vsw2 * tanh(V(y2) / vsw2);
        V(x3) <+ vsw3 * tanh(V(y3) / vsw3);
        V(x4) <+ vsw4 * tanh(V(y4) / vsw4);
        V(x5) <+ vsw5 * tanh(V(y5) / vsw5);

        // differential output about vcm
        V(outp, vcm) <+ V(x5);
        V(outn, vcm) <+ -V(x5);
    end
endmodule
