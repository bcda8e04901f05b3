// Cuyvel LNA, behavioural: input branch, cubic transconductance, output R and C, input noise
`include "disciplines.vams"

module cuyvel_lna(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;
    electrical na, nb, nc;
    branch (rfout, gnd) tank;

    // input branch: Zin = rin + j w lin + 1 / (j w cin) near 2.4 GHz
    parameter real rin = 50 from (0:inf);
    parameter real lin = 1e-9 from (0:inf);
    parameter real cin = 1e-12 from (0:inf);

    // i = g1 v + g3 v^3 from the voltage across cin into the output
    parameter real g1 = 0.04;
    parameter real g3 = 0;

    // output: rout, lout and cout in parallel, the tank as the port sees it.
    // lout holds rfout at 0 V DC: a biased load needs a coupling capacitor.
    parameter real rout = 1000 from (0:inf);
    parameter real lout = 1e-6 from (0:inf);
    parameter real cout = 0 from [0:inf);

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
        I(rfout, gnd) <+ g1 * v + g3 * v * v * v;
        I(rfout, gnd) <+ V(rfout, gnd) / rout + cout * ddt(V(rfout, gnd));
        V(tank) <+ lout * ddt(I(tank));
    end
endmodule
