// Behavioural model of the Pith-Tank VCO.
`include "constants.vams"
`include "disciplines.vams"

module vco(vdd, vss, iref, en, vtune, b2, b1, b0, outp, outn);
inout vdd, vss, iref, en, vtune, b2, b1, b0, outp, outn;
electrical vdd, vss, iref, en, vtune, b2, b1, b0, outp, outn;
electrical phase, envelope, tank;

// TANK
parameter real l_tank = 2e-9 from (0:inf);
parameter real c_fixed = 1.9e-12;
parameter real c_step = 0.1e-12;
parameter real c_span = 0.25e-12;
parameter real v_mid = 0.9;
parameter real v_width = 0.4 from (0:inf);
parameter real c_slope = 0;

// AMPLITUDE AND OUTPUTS
parameter real amp0 = 1.0;
parameter real amp_code = 0;
parameter real amp_vtune = 0;
parameter real tau_start = 3e-9 from (0:inf);
parameter real out_fraction = 0.6366;     // 2/pi, fundamental of a rail-to-rail square
parameter real r_out = 100 from (0:inf);

// SUPPLY AND PINS
parameter real i_supply = 4.2e-3;
parameter real i_off = 1e-9;
parameter real r_iref = 15e3 from (0:inf);
parameter real bit_width = 0.05 from (0:inf);

real vs, vt, code, capacitance, frequency, amplitude, en_level, running, carrier, ratio;

analog function real level;
    input v, threshold, width;
    real v, threshold, width;
    level = 0.5 * (1 + tanh((v - threshold) / width));
endfunction

analog begin
    vs = V(vdd, vss);
    vt = V(vtune, vss);

    // band code and tuning
    code = 4 * level(V(b2, vss), vs / 2, bit_width) + 2 * level(V(b1, vss), vs / 2, bit_width)
         + level(V(b0, vss), vs / 2, bit_width);
    capacitance = c_fixed + c_step * code + 0.5 * c_span * (1 - tanh((vt - v_mid) / v_width)) + c_slope * vt;
    frequency = 1 / (2 * `M_PI * sqrt(l_tank * capacitance));
    amplitude = amp0 + amp_code * code + amp_vtune * vt;
    en_level = level(V(en, vss), vs / 2, bit_width);

    // envelope
    I(envelope, vss) <+ ddt(tau_start * V(envelope, vss)) + V(envelope, vss) - en_level * amplitude;

    // phase in cycles, scaled to GHz
    // The phase is held at zero while $abstime is zero as well, because ngspice evaluates the
    // transient's operating point with analysis("static") false and that point would be singular.
    running = (analysis("static") || $abstime <= 0) ? 0 : 1;
    I(phase, vss) <+ ddt(1e-9 * V(phase, vss)) - running * 1e-9 * frequency + (1 - running) * V(phase, vss);

    // tank and buffers
    carrier = cos(2 * `M_PI * V(phase, vss));
    I(tank, vss) <+ V(tank, vss) - V(envelope, vss) * carrier;
    ratio = amplitude > 1e-6 ? V(envelope, vss) / amplitude : 0;
    I(outp, vss) <+ (V(outp, vss) - en_level * (vs / 2 + out_fraction * vs * ratio * carrier)) / r_out;
    I(outn, vss) <+ (V(outn, vss) - en_level * (vs / 2 - out_fraction * vs * ratio * carrier)) / r_out;

    // supply and reference
    I(vdd, vss) <+ i_off + en_level * i_supply;
    I(iref, vss) <+ V(iref, vss) / r_iref;
end
endmodule
