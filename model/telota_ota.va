`include "constants.vams"
`include "disciplines.vams"

module telota_ota(ip, in, op, on, sp, sn, vcm, vbp, vrz, rst, vdd, vss);
    inout ip, in, op, on, sp, sn, vcm, vbp, vrz, rst, vdd, vss;
    electrical ip, in, op, on, sp, sn, vcm, vbp, vrz, rst, vdd, vss;
    electrical first, second, noisy;

    // gain and dynamics
    parameter real adm = 3500 from (0:inf);
    parameter real fp1 = 30 from (0:inf);
    parameter real fp2 = 3e6 from (0:inf);
    parameter real fz = 1e12 exclude 0;

    // input
    parameter real cin = 0.3e-12 from [0:inf);
    parameter real ig = 0 from (-1e-6:1e-6);

    // input-referred noise
    parameter real vn_white = 50e-9 from [0:inf);
    parameter real f_corner = 1e3 from [0:inf);

    // output swing and supply
    parameter real vout_max = 1.0 from (-inf:inf);
    parameter real vout_min = 0.1 from (-inf:vout_max);
    parameter real idd = 0 from [0:inf);

    // Output resistance of each side. The fit is made with the core's load on its outputs,
    // so this leaves it alone: with 1 pF it adds a pole at 160 MHz. It lets a bench that
    // holds an output at vcm through 1 Ohm hold the model as it holds the core.
    parameter real rout = 1e3 from (0:inf);

    real vid, half, up, down, high, low;

    // Conductance of the three inner nodes. At 1 S the dominant pole's capacitance is
    // 0.8 F, and the last bit of its voltage is more current than ngspice's abstol of 1 pA,
    // so a transient of the closed loop took over twice the Newton iterations that it
    // takes at 1 uS, where 1 pA is 1 uV, the node voltage's own tolerance.
    localparam real gs = 1e-6;

    analog function real clip;
        input u, high, low;
        real u, high, low, ratio;
        begin
            ratio = (u >= 0) ? u / high : u / low;
            clip = u / pow(1 + ratio * ratio * ratio * ratio * ratio * ratio, 1.0 / 6);
        end
    endfunction

    analog begin
        // noise in series with the input
        // The noise node is held by gs, so its voltage density is the current density given here over gs.
        I(noisy) <+ gs * V(noisy);
        I(noisy) <+ white_noise(gs * gs * vn_white * vn_white, "white");
        I(noisy) <+ flicker_noise(gs * gs * vn_white * vn_white * f_corner, 1, "flicker");

        vid = V(ip, in) + V(noisy);

        // dominant pole
        I(first) <+ gs * (V(first) - adm * vid);
        I(first) <+ gs * ddt(V(first)) / (`M_TWO_PI * fp1);

        // output pole and zero
        I(second) <+ gs * (V(second) - V(first) - ddt(V(first)) / (`M_TWO_PI * fz));
        I(second) <+ gs * ddt(V(second)) / (`M_TWO_PI * fp2);

        // outputs around vcm through rout, each side limited smoothly at its measured extremes
        high = max(vout_max - V(vcm, vss), 1e-3);
        low = max(V(vcm, vss) - vout_min, 1e-3);
        half = V(second) / 2;
        up = clip(half, high, low);
        down = clip(-half, high, low);
        I(op, vss) <+ (V(op, vss) - V(vcm, vss) - up) / rout;
        I(on, vss) <+ (V(on, vss) - V(vcm, vss) - down) / rout;

        // input capacitance and the pair's gate current, which flows out into ip and in
        I(ip, vss) <+ ddt(cin * V(ip, vss)) - ig;
        I(in, vss) <+ ddt(cin * V(in, vss)) - ig;

        I(vdd, vss) <+ idd;
    end
endmodule
