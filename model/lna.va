// Cuyvel LNA, behavioural: input branch, current gain into the drain, output network, input noise
`include "disciplines.vams"

module cuyvel_lna(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical na, nb, nc, nd;
    branch (nd, gnd) tank;

    // input branch: Zin = rin + j w lin + 1 / (j w cin) near 2.4 GHz
    parameter real rin = 50 from (0:inf);
    parameter real lin = 1e-9 from (0:inf);
    parameter real cin = 1e-12 from (0:inf);

    // drain current i = g1 v + g3 v^3 into nd. v is the voltage across cin,
    // i_in / (j w cin): the branch carries the gate's current and cin holds it
    // as M1's Cgs does, so v stands for V_GS. The drawn core's short-circuit
    // current gain beta = i_d / i_g (drain at AC ground, gate driven by a
    // current) maps onto it as g1 = |beta| w cin. g3 maps onto it the whole
    // amplifier's third order into the port's R and C (Volterra series from
    // M1's and M2's Taylor coefficients).
    // beta lies some 25 degrees past -90 (the bench prints beta_departure_deg),
    // which turns only the phase of the one-way gain, so g1 takes |beta|.
    // The gain step (att high) is a current split inside the core: M2's
    // fingers on d carry 8/32 of M1's current into the tank and the rest goes
    // to vdd, so beta, and with it g1, is a quarter of high gain's, and the
    // tank sees the output admittance of the 8 fingers only (rd, cd). Each gain
    // has its own fitted parameter set, as each setting (lp) has; the model
    // has no gain input.
    parameter real g1 = 0.04;
    parameter real g3 = 0;

    // output network as a pi: the tank at the drain (rd, ld, cd in parallel,
    // the core's output admittance in it), cc in series to rfout, co at rfout.
    // rfout has no DC path of its own, as lna's behind its coupling capacitor.
    parameter real rd = 200 from (0:inf);
    parameter real ld = 3e-9 from (0:inf);
    parameter real cd = 1e-12 from (0:inf);
    parameter real cc = 2e-12 from (0:inf);
    parameter real co = 0 from [0:inf);

    // equivalent input noise: voltage en in series, current in across the input, V and A per root Hz
    parameter real en = 0 from [0:inf);
    parameter real in = 0 from [0:inf);

    real v;

    analog begin
        V(rfin, na) <+ white_noise(en * en, "en");
        I(rfin, gnd) <+ white_noise(in * in, "in");
        I(na, nb) <+ V(na, nb) / rin;
        V(nb, nc) <+ lin * ddt(I(nb, nc));
        I(nc, gnd) <+ cin * ddt(V(nc, gnd));

        v = V(nc, gnd);
        I(nd, gnd) <+ g1 * v + g3 * v * v * v;
        I(nd, gnd) <+ V(nd, gnd) / rd + cd * ddt(V(nd, gnd));
        V(tank) <+ ld * ddt(I(tank));
        I(nd, rfout) <+ cc * ddt(V(nd, rfout));
        I(rfout, gnd) <+ co * ddt(V(rfout, gnd));
    end
endmodule
