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

    real vid, half, up, down, high, low;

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
        // The noise node is held by 1 Ohm, so its voltage density equals the current density given here.
        I(noisy) <+ V(noisy);
        I(noisy) <+ white_noise(vn_white * vn_white, "white");
        I(noisy) <+ flicker_noise(vn_white * vn_white * f_corner, 1, "flicker");

        vid = V(ip, in) + V(noisy);

        // dominant pole
        I(first) <+ V(first) - adm * vid;
        I(first) <+ ddt(V(first)) / (`M_TWO_PI * fp1);

        // output pole and zero
        I(second) <+ V(second) - V(first) - ddt(V(first)) / (`M_TWO_PI * fz);
        I(second) <+ ddt(V(second)) / (`M_TWO_PI * fp2);

        // outputs around vcm, each side limited smoothly at its measured extremes
        high = max(vout_max - V(vcm, vss), 1e-3);
        low = max(V(vcm, vss) - vout_min, 1e-3);
        half = V(second) / 2;
        up = clip(half, high, low);
        down = clip(-half, high, low);
        V(op, vss) <+ V(vcm, vss) + up;
        V(on, vss) <+ V(vcm, vss) + down;

        // input capacitance and the pair's gate current, which flows out into ip and in
        I(ip, vss) <+ ddt(cin * V(ip, vss)) - ig;
        I(in, vss) <+ ddt(cin * V(in, vss)) - ig;

        I(vdd, vss) <+ idd;
    end
endmodule
