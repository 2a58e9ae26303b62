// Huallo LNA, behavioural model at one corner

`include "disciplines.vams"
`include "constants.vams"

module huallo_lna(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    // input branch, band-pass tank, noise source
    electrical in_mid, in_flux, tank, tank_flux, noise;

    // input impedance rin + j w lin
    parameter real rin = 50.0 from (0:inf);
    parameter real lin = 0.5e-9 from (0:inf);

    // open-circuit gain from rfin: av / (1 + j q (f / f0 - f0 / f))
    parameter real av = 8.0 from (0:inf);
    parameter real f0 = 5.6e9 from (0:inf);
    parameter real q = 3.0 from (0:inf);

    // output
    parameter real rout = 13.6 from (0:inf);
    parameter real vout_dc = 0.44;

    // two-tone intercept at rfin, amplitude of each tone
    parameter real vip3 = 0.1 from (0:inf);

    // input-referred noise voltage, V/sqrt(Hz)
    parameter real vn = 1.0e-9 from [0:inf);

    real u, drive, omega0;

    analog begin
        omega0 = 2.0 * `M_PI * f0;

        // Zin: V(in_flux) carries the inductor's current
        I(rfin, in_mid) <+ V(rfin, in_mid) / rin;
        I(in_mid, vss) <+ V(in_flux, vss);
        I(in_flux, vss) <+ ddt(lin * V(in_flux, vss)) - V(in_mid, vss);

        // noise voltage across 1 ohm
        I(noise, vss) <+ V(noise, vss);
        I(noise, vss) <+ white_noise(vn * vn, "input");

        // compressive cubic, c3 = -4 / (3 vip3^2)
        u = V(rfin, vss) + V(noise, vss);
        drive = av * (u - 4.0 * u * u * u / (3.0 * vip3 * vip3));

        // parallel RLC of 1 ohm, peak gain av at f0
        I(tank, vss) <+ V(tank, vss) + ddt(q / omega0 * V(tank, vss)) + V(tank_flux, vss) - drive;
        I(tank_flux, vss) <+ ddt(V(tank_flux, vss) / (q * omega0)) - V(tank, vss);

        I(rfout, vss) <+ (V(rfout, vss) - V(tank, vss) - vout_dc) / rout;
    end
endmodule
