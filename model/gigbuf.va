// gigbuf amplifier (gb_amp pins), behavioural model for long records

`include "constants.vams"
`include "disciplines.vams"

module gigbuf_amp(vdd, vss, inp, inm, out, ibias, swap, en);
    inout vdd, vss, inp, inm, out, ibias, swap, en;
    electrical vdd, vss, inp, inm, out, ibias, swap, en;
    electrical dom;

    // open-loop gain without load, dominant pole
    parameter real a0 = 1e5 from (1:inf);
    parameter real fp1 = 100 from (0:inf);

    // output resistance, which sets the second pole with the load capacitance
    parameter real rout = 500 from (0:inf);

    // slew of each edge (V/s), how sharply the input stage reaches it, and swing toward each rail
    parameter real slew_rise = 5e6 from (0:inf);
    parameter real slew_fall = 5e6 from (0:inf);
    parameter real sharp_rise = 2 from [1:inf);
    parameter real sharp_fall = 2 from [1:inf);
    parameter real vout_high = 3.1;
    parameter real vout_low = 0.1;

    // output offset: vos changes sign with swap, vos_fixed does not
    parameter real vos = 0;
    parameter real vos_fixed = 0;

    // supply and bias pin, and the switch that shorts the bias pin while off
    parameter real iq = 300e-6 from [0:inf);
    parameter real rbias = 100e3 from (0:inf);
    parameter real rbias_off = 2e3 from (0:inf);

    // scale of the dominant node, large enough that a simulator shunt of 1e-10 S on it does not
    // lower the gain, and corner width of the swing limit
    parameter real cdom = 1e-9 from (0:inf);
    parameter real knee = 0.01 from (0:inf);

    real rdom, gm, mode, on, error, drive, irise, ifall, target, iout;

    // x / (1 + |x|^n)^(1/n), unity slope at 0 and a limit of 1
    analog function real limit;
        input x, n;
        real x, n;
        begin
            limit = x / pow(1 + pow(abs(x), n), 1 / n);
        end
    endfunction

    // smooth max(x, 0) over a width w
    analog function real ramp;
        input x, w;
        real x, w;
        begin
            ramp = max(x, 0) + w * ln(1 + exp(-abs(x) / w));
        end
    endfunction

    analog begin
        rdom = 1 / (`M_PI * 2 * fp1 * cdom);
        gm = a0 / rdom;
        irise = slew_rise * cdom;
        ifall = slew_fall * cdom;

        // +1 in normal mode, -1 with swap at vdd
        mode = -tanh((V(swap, vss) - V(vdd, vss) / 2) / 0.1);

        // 1 with en at vdd, 0 with en low: output at high impedance and no supply current
        on = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / 0.1));

        error = V(inp, vss) - V(inm, vss) + mode * vos + vos_fixed;

        // input stage: its current saturates at the slew current of the edge, and the
        // sharpness sets how abruptly the loop leaves slewing
        if (gm * error > 0)
            drive = irise * limit(gm * error / irise, sharp_rise);
        else
            drive = ifall * limit(gm * error / ifall, sharp_fall);

        // dominant node, held 0.3 V beyond the swing so that it never winds up
        I(dom, vss) <+ -drive + V(dom, vss) / rdom + cdom * ddt(V(dom, vss));
        I(dom, vss) <+ (ramp(V(dom, vss) - vout_high - 0.3, knee)
                        - ramp(vout_low - 0.3 - V(dom, vss), knee)) / (rdom * 1e-6);

        // output stage: swing limit, then the output resistance
        target = V(dom, vss) - ramp(V(dom, vss) - vout_high, knee) + ramp(vout_low - V(dom, vss), knee);
        iout = (target - V(out, vss)) / rout;
        I(vdd, out) <+ on * ramp(iout, 1e-6);
        I(out, vss) <+ on * ramp(-iout, 1e-6);

        I(vdd, vss) <+ on * iq;
        I(ibias, vss) <+ V(ibias, vss) * (on / rbias + (1 - on) / rbias_off);
    end
endmodule
