// opamp1 macromodel, no noise

`include "constants.vams"
`include "disciplines.vams"

module opamp1(inp, inn, outp, outn, vcm, ibias, cmfb_out, cmfb_in, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, cmfb_out, cmfb_in, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, cmfb_out, cmfb_in, vdd, vss;
    electrical filtered, side_p, side_n, rate_p, rate_n;

    parameter real gain_db = 104 from (80:inf);
    parameter real ugb = 4.6e6 from (0:inf);
    parameter real pm = 67.5 from (0:90);
    parameter real slew_rise = 1.5e6 from (0:inf);
    parameter real slew_fall = 0.5e6 from (0:inf);
    parameter real swing = 5.55 from (0:inf);
    parameter real cm_bandwidth = 1e6 from (0:inf);
    parameter real cin = 0.1e-12 from [0:inf);
    parameter real idd = 73.4e-6 from [0:inf);
    parameter real ibias_nominal = 2e-6 from (0:inf);
    parameter real vbias = 0.88 from (0:inf);
    parameter real vos = 0;

    // internal scale
    localparam real state_cap = 1e-12;
    localparam real filter_conductance = 1e-3;
    localparam real rate_resistance = 1e6;
    localparam real output_resistance = 10;
    localparam real cmfb_ratio = 2.27 / 3.3;
    localparam real cmfb_resistance = 100e3;
    localparam real leak = 1e-12;
    localparam real turn_on = 1.2;
    localparam real turn_width = 0.15;

    // atanh up to the knee and a steep parabola beyond it, which keeps Newton inside the domain
    localparam real knee = 0.999;
    localparam real steep = 1e10;

    analog function real stretch;
        input ratio;
        real ratio;
        real magnitude, beyond;
        begin
            magnitude = abs(ratio);
            if (magnitude <= knee) begin
                stretch = atanh(ratio);
            end else begin
                beyond = magnitude - knee;
                stretch = atanh(knee) + beyond / (1 - knee * knee) + steep * beyond * beyond;
                if (ratio < 0)
                    stretch = -stretch;
            end
        end
    endfunction

    real gain, dominant_ratio, phase_at_ugb, dominant, second, output_conductance, transconductance;
    real ceiling, cm_conductance, rise_current, fall_current, bias_resistance;
    real drive, differential, common, output_current, demand_p, demand_n, charge_p, charge_n;
    real reference, supply;

    analog begin
        // two poles from gain, ugb and pm. With r = ugb / dominant pole and phase = 180 deg - pm,
        // |A(ugb)| = 1 reads gain = (1 + r^2) / (r sin(phase) + cos(phase)), a quadratic in r.
        gain = pow(10, gain_db / 20);
        phase_at_ugb = `M_PI * (1 - pm / 180);
        dominant_ratio = (gain * sin(phase_at_ugb)
               + sqrt(pow(gain * sin(phase_at_ugb), 2) - 4 * (1 - gain * cos(phase_at_ugb)))) / 2;
        dominant = 2 * `M_PI * ugb / dominant_ratio;
        second = 2 * `M_PI * ugb / tan(phase_at_ugb - atan(dominant_ratio));

        output_conductance = dominant * state_cap;
        transconductance = gain * output_conductance;

        // tanh asymptote that puts 80 dB at swing / 2
        ceiling = swing / 2 / sqrt(1 - 1e4 / gain);

        cm_conductance = 2 * `M_PI * cm_bandwidth * state_cap;
        rise_current = slew_rise * state_cap;
        fall_current = slew_fall * state_cap;
        bias_resistance = vbias / ibias_nominal;

        // inputs
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        drive = V(inp, inn) + vos;

        // second pole
        I(filtered, vss) <+ filter_conductance * (V(filtered, vss) - drive)
                            + ddt(filter_conductance / second * V(filtered, vss));

        // dominant pair, held relative to vcm
        differential = V(side_p, vss) - V(side_n, vss);
        common = (V(side_p, vss) + V(side_n, vss)) / 2;
        output_current = output_conductance * ceiling * stretch(differential / ceiling);
        demand_p = (transconductance * V(filtered, vss) - output_current) / 2 - cm_conductance * common;
        demand_n = -(transconductance * V(filtered, vss) - output_current) / 2 - cm_conductance * common;

        // Each side's charging current enters through the inverse of its tanh limit. The limit
        // then drops out of the operating point, and Newton never meets its flat tails.
        I(rate_p, vss) <+ V(rate_p, vss) / rate_resistance - ddt(state_cap * (V(vcm, vss) + V(side_p, vss)));
        I(rate_n, vss) <+ V(rate_n, vss) / rate_resistance - ddt(state_cap * (V(vcm, vss) + V(side_n, vss)));
        charge_p = V(rate_p, vss) / rate_resistance;
        charge_n = V(rate_n, vss) / rate_resistance;
        I(side_p, vss) <+ (charge_p > 0 ? rise_current * stretch(charge_p / rise_current)
                                        : fall_current * stretch(charge_p / fall_current)) - demand_p;
        I(side_n, vss) <+ (charge_n > 0 ? rise_current * stretch(charge_n / rise_current)
                                        : fall_current * stretch(charge_n / fall_current)) - demand_n;

        // output buffers
        I(outp, vss) <+ (V(outp, vcm) - V(side_p, vss)) / output_resistance;
        I(outn, vss) <+ (V(outn, vcm) - V(side_n, vss)) / output_resistance;

        // bias and supply
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
        reference = V(ibias, vss) / bias_resistance;
        supply = (idd - ibias_nominal) * reference / ibias_nominal;
        I(vdd, vss) <+ supply * (1 + tanh((V(vdd, vss) - turn_on) / turn_width)) / 2;

        // common-mode pins
        I(cmfb_out, vss) <+ (V(cmfb_out, vss) - cmfb_ratio * V(vdd, vss)) / cmfb_resistance;
        I(cmfb_in, vss) <+ leak * V(cmfb_in, vss);
    end
endmodule
