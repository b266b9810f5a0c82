`include "disciplines.vams"

module aruwa_lna(rfin, rfout, trim3, trim2, trim1, trim0, vdd, vss);
    inout rfin, rfout, trim3, trim2, trim1, trim0, vdd, vss;
    electrical rfin, rfout, trim3, trim2, trim1, trim0, vdd, vss;
    electrical input_flux, fold, fold_flux, z;

    // input admittance at rfin, Ls and its bond side included
    parameter real gin = 20m from (0:inf);
    parameter real cin = 0 from (-inf:inf);
    parameter real lin = 10n from (0:inf);
    parameter real in_noise = 0 from [0:inf);

    // fold, a current gain into z through a tank with a cubic term
    parameter real h0 = 1 from (0:inf);
    parameter real cfold = 0 from [0:inf);
    parameter real lfold = 1n from (0:inf);
    parameter real k3 = 0 from (-inf:inf);

    // z, the stage's own admittance
    parameter real gz = 1.667m from (-inf:inf);
    parameter real cz = 100f from (-inf:inf);

    // follower, its tail current scaled from code 8 by the DAC's base
    parameter real dac_base = 9 from (-8:inf);
    parameter real gm8 = 50m from (0:inf);
    parameter real gm_exp = 0.5 from (-inf:inf);
    parameter real go8 = 5m from (-inf:inf);
    parameter real go_exp = 1 from (-inf:inf);
    parameter real gm3_8 = 0 from (-inf:inf);
    parameter real gm3_slope = 0 from (-inf:inf);
    parameter real cgs = 50f from (-inf:inf);
    parameter real cgd = 10f from (-inf:inf);
    parameter real co = 100f from (-inf:inf);

    // scale of the internal current states, 1 V for 20 mA
    parameter real rs = 50 from (0:inf);

    real code, tail, gm, go, gm3, iin, x, vgs;

    // u + k u^3 for small u; a compressive k enters as tanh's third-order
    // term instead, because the cubic alone turns back and gives the
    // follower false operating points at vgs^2 = (gm + go) / -gm3
    analog function real cubic;
        input u, k;
        real u, k, scale;
        begin
            if (k < 0) begin
                scale = sqrt(-1 / (3 * k));
                cubic = scale * tanh(u / scale);
            end else begin
                cubic = u + k * u * u * u;
            end
        end
    endfunction

    analog begin
        // code on the pins, each a logic level against vdd
        code = 0;
        if (V(trim3, vss) > 0.5 * V(vdd, vss)) code = code + 8;
        if (V(trim2, vss) > 0.5 * V(vdd, vss)) code = code + 4;
        if (V(trim1, vss) > 0.5 * V(vdd, vss)) code = code + 2;
        if (V(trim0, vss) > 0.5 * V(vdd, vss)) code = code + 1;
        tail = (dac_base + code) / (dac_base + 8);

        // input admittance
        I(input_flux) <+ ddt(lin / rs * V(input_flux)) - V(rfin, vss);
        iin = gin * V(rfin, vss) + ddt(cin * V(rfin, vss)) + V(input_flux) / rs;
        I(rfin, vss) <+ iin;
        I(rfin, vss) <+ white_noise(in_noise * in_noise, "input");

        // fold tank of conductance 1/rs, so x is iin at its resonance
        I(fold) <+ V(fold) / rs + ddt(cfold * V(fold)) + V(fold_flux) / rs - iin;
        I(fold_flux) <+ ddt(lfold / rs * V(fold_flux)) - V(fold);
        x = V(fold) / rs;
        I(z, vss) <+ -h0 * cubic(x, k3);
        I(z, vss) <+ gz * V(z, vss) + ddt(cz * V(z, vss));

        // follower and the DAC at rfout
        gm = gm8 * pow(tail, gm_exp);
        go = go8 * pow(tail, go_exp);
        gm3 = gm3_8 + gm3_slope * (tail - 1);
        vgs = V(z, rfout);
        I(rfout, vss) <+ -gm * cubic(vgs, gm3 / gm);
        I(z, rfout) <+ ddt(cgs * vgs);
        I(z, vss) <+ ddt(cgd * V(z, vss));
        I(rfout, vss) <+ go * V(rfout, vss) + ddt(co * V(rfout, vss));
    end
endmodule
