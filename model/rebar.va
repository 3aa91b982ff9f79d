// REBAR channel: behavioural model of the bolometer readout, pins as the transistor channel

`include "constants.vams"
`include "disciplines.vams"

module rebar(vdd, vss, iref, bolo_act, bolo_blind, outp, outn);
    inout vdd, vss, iref, bolo_act, bolo_blind, outp, outn;
    electrical vdd, vss, iref, bolo_act, bolo_blind, outp, outn;

    // internal nodes: two noise voltages, the stage's differential output, its load current
    electrical amp_noise, bias_noise, stage, load_current;

    // supply and reference pins
    parameter real idd = 450e-6 from [0:inf);          // A, supply current, bolometer bias excluded
    parameter real riref = 120e3 from (0:inf);         // ohm, reference pin at its 10 uA

    // bolometer bias
    parameter real ibolo = 20e-6 from [0:inf);         // A, from vdd out of each bolometer pin
    parameter real cin = 1e-12 from [0:inf);           // F, each bolometer pin to vss

    // gain stage
    parameter real gain = 20 from (-inf:inf) exclude 0; // V/V, gain stage at low frequency, signed
    parameter real cubic = 0;                          // 1/V^2, third-order term at the input, taken at 10 kHz
    parameter real vos = 0;                            // V, input offset
    parameter real rstage = 1e5 from (0:inf);          // ohm, gain stage output, each side
    parameter real lstage = 0 from [0:inf);            // H, inductive rise of the composite load
    parameter real cstage = 1e-13 from [0:inf);        // F, gain stage output with the follower input, each side
    parameter real cbootstrap = 0 from [0:inf);        // F, follower input to its output, each side

    // followers
    parameter real follow = 1 from (0:inf);            // V/V, follower gain
    parameter real follow_square = 0;                  // 1/V, follower second-order term
    parameter real follow_cubic = 0;                   // 1/V^2, follower third-order term
    parameter real vocm = 0.9;                         // V, output common mode
    parameter real rout = 1e3 from (0:inf);            // ohm, follower output
    parameter real cout = 0 from [0:inf);              // F, follower output to vss, beside the load

    // input noise, white plus 1/f, amplifier and bias sources apart
    parameter real vn_white = 0 from [0:inf);          // V/rtHz, amplifier white
    parameter real kf_flicker = 0 from [0:inf);        // V^2, amplifier 1/f (vn^2 = kf_flicker/f^af_flicker)
    parameter real af_flicker = 1 from (0:2];          // 1/f exponent
    parameter real vb_white = 0 from [0:inf);          // V/rtHz, bias sources white
    parameter real kb_flicker = 0 from [0:inf);        // V^2, bias sources 1/f
    parameter real ab_flicker = 1 from (0:2];          // bias sources 1/f exponent

    real vin, drive, side, swing;

    analog begin
        // supply, reference and bolometer pins
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
        I(vdd, bolo_act) <+ ibolo;
        I(vdd, bolo_blind) <+ ibolo;
        I(bolo_act, vss) <+ ddt(cin * V(bolo_act, vss));
        I(bolo_blind, vss) <+ ddt(cin * V(bolo_blind, vss));

        // input noise sources
        I(amp_noise, vss) <+ V(amp_noise, vss);
        I(amp_noise, vss) <+ white_noise(vn_white * vn_white, "amplifier");
        I(amp_noise, vss) <+ flicker_noise(kf_flicker, af_flicker, "amplifier_flicker");
        I(bias_noise, vss) <+ V(bias_noise, vss);
        I(bias_noise, vss) <+ white_noise(vb_white * vb_white, "bias");
        I(bias_noise, vss) <+ flicker_noise(kb_flicker, ab_flicker, "bias_flicker");

        // gain stage: a current gain/rstage into one side's load, rstage plus lstage in
        // parallel with cstage. load_current holds the R-L branch's current as a voltage.
        // Keep each ddt in a contribution of its own: summed into one statement with the
        // other terms, OpenVAF dropped cstage from the small-signal response.
        vin = V(bolo_act, bolo_blind) + vos + V(amp_noise, vss) + V(bias_noise, vss);
        drive = gain * (vin + cubic * vin * vin * vin);
        I(stage, vss) <+ V(load_current, vss) - drive / rstage;
        I(stage, vss) <+ ddt(cstage * V(stage, vss));
        I(load_current, vss) <+ V(stage, vss) - rstage * V(load_current, vss);
        I(load_current, vss) <+ -ddt(lstage * V(load_current, vss));

        // follower inputs: cstage holds their capacitance at low frequency. Past the
        // followers' own pole their outputs lag, the part of the input capacitance that
        // they bootstrap comes back, and the lag gives it a negative conductance that
        // sharpens the stage's peak. Only the stage sees this current.
        I(stage, vss) <+ ddt(cbootstrap * (follow * V(stage, vss) - V(outp, outn)));

        // followers: each side follows half the stage swing
        side = V(stage, vss) / 2;
        swing = follow * (side + follow_cubic * side * side * side);
        I(outp, vss) <+ (V(outp, vss) - (vocm + follow_square * side * side + swing)) / rout;
        I(outp, vss) <+ ddt(cout * V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - (vocm + follow_square * side * side - swing)) / rout;
        I(outn, vss) <+ ddt(cout * V(outn, vss));
    end
endmodule
