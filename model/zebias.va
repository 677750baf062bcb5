// Zebias behavioural model

`include "disciplines.vams"
`include "constants.vams"

module zebias(vdd, vss, iout1, iout2, pd);
    inout vdd, vss, iout1, iout2;
    input pd;
    electrical vdd, vss, iout1, iout2, pd;

    // Supply seen through the filter, its fast part, the noise of the shared gate, and the running state
    electrical supply_filtered, supply_fast, gate_noise, awake;

    // Output current at tnom, vnom and vref, untrimmed
    parameter real inom = 10e-6 from (0:inf);
    parameter real tnom = 27;
    parameter real vnom = 1.8;
    parameter real vref = 1.2;

    // Trim code, as the pins read it, and the current at each code over the untrimmed current
    (* type="instance" *) parameter integer code = 0 from [-4:3];
    parameter real trim_m4 = 1 from (0:inf);
    parameter real trim_m3 = 1 from (0:inf);
    parameter real trim_m2 = 1 from (0:inf);
    parameter real trim_m1 = 1 from (0:inf);
    parameter real trim_0 = 1 from [1:1];
    parameter real trim_p1 = 1 from (0:inf);
    parameter real trim_p2 = 1 from (0:inf);
    parameter real trim_p3 = 1 from (0:inf);

    // Temperature, supply and output terms
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real ksup = 0;
    parameter real ksup2 = 0;
    parameter real ksup3 = 0;
    parameter real kout = 0;

    // Supply ripple: the share of the supply term that passes the pole, and the feedthrough to
    // each output through the pole (cgate, either sign) and directly (csup), in A per V/s
    parameter real supply_share = 0 from [0:1];
    parameter real supply_pole = 1e5 from (0:inf);
    parameter real cgate = 0;
    parameter real csup = 0 from [0:inf);

    // Second-order feedthrough above the fast pole, in A per V/s of the supply's fast part
    parameter real cfast = 0;
    parameter real fast_pole = 1e7 from (0:inf);
    parameter real cout = 0 from [0:inf);

    // Noise densities in A/rtHz, the flicker terms at 1 Hz
    parameter real own_white = 0 from [0:inf);
    parameter real own_flicker = 0 from [0:inf);
    parameter real own_exponent = 1 from (0:2];
    parameter real shared_white = 0 from [0:inf);
    parameter real shared_flicker = 0 from [0:inf);
    parameter real shared_exponent = 1 from (0:2];
    parameter real shared_pole = 1e5 from (0:inf);

    // Supply current, without the outputs
    parameter real idd = 0 from [0:inf);
    parameter real idd_tc = 0;

    // Power-down: the running state follows pd's level through a first-order lag in s, fitted to the
    // transistors' 90 % wake time
    parameter real wake_lag = 1e-6 from (0:inf);
    parameter real pd_edge = 0.02 from (0:inf);

    // Turn-off below the supply range and knee below the output range
    parameter real vdd_half = 1.2 from (0:inf);
    parameter real vdd_edge = 0.03 from (0:inf);
    parameter real vknee = 0.05 from (0:inf);

    real dtemp, dsupply, trim, temperature_term, supply_term, on_term, running;
    real iout, knee1, knee2;

    analog begin
        // Trim ratio of the code. It scales the whole output current, because the trim moves R1 alone:
        // at codes -4 and +3 the supply and output terms stay within 0.04 % of the untrimmed ones. The
        // code does move the temperature slope, so the table holds at its card's temperature only.
        // The noise power takes the ratio too (the density its square root), which holds the
        // transistors' densities within 10 % at codes -4 and +3, where the full ratio misses by 15 %.
        case (code)
            -4: trim = trim_m4;
            -3: trim = trim_m3;
            -2: trim = trim_m2;
            -1: trim = trim_m1;
            1: trim = trim_p1;
            2: trim = trim_p2;
            3: trim = trim_p3;
            default: trim = trim_0;
        endcase

        dtemp = $temperature - (tnom + `P_CELSIUS0);
        dsupply = (1 - supply_share) * V(vdd, vss) + supply_share * V(supply_filtered, vss) - vnom;

        // Output current
        temperature_term = 1 + tc1 * dtemp + tc2 * dtemp * dtemp;
        supply_term = 1 + ksup * dsupply + ksup2 * pow(dsupply, 2) + ksup3 * pow(dsupply, 3);
        on_term = 1 / (1 + limexp((vdd_half - V(vdd, vss)) / vdd_edge)) * V(awake, vss);
        iout = inom * trim * temperature_term * supply_term * on_term;
        knee1 = tanh(V(iout1, vss) / vknee);
        knee2 = tanh(V(iout2, vss) / vknee);
        I(iout1, vss) <+ iout * (1 + kout * (V(iout1, vss) - vref)) * knee1;
        I(iout2, vss) <+ iout * (1 + kout * (V(iout2, vss) - vref)) * knee2;

        // Running state, 1 with pd low and 0 with pd high. The outputs turn off with the same lag, which
        // the transistors, with ng clamped, do much faster.
        running = 1 / (1 + limexp((V(pd, vss) - 0.5 * V(vdd, vss)) / pd_edge));
        I(awake, vss) <+ V(awake, vss) - running;
        I(awake, vss) <+ ddt(V(awake, vss)) * wake_lag;

        // Supply through the filter pole, equal to V(vdd) at dc
        I(supply_filtered, vss) <+ V(supply_filtered, vss) - V(vdd, vss);
        I(supply_filtered, vss) <+ ddt(V(supply_filtered, vss)) / (2 * `M_PI * supply_pole);

        // Ripple into the core ahead of the filter. Take it from the filtered supply with a signed
        // cgate, because the trim switches' gates sit on vdd and couple into R1's taps, which can move
        // the current either way depending on the corner.
        I(iout1, vss) <+ cgate * ddt(V(supply_filtered, vss));
        I(iout2, vss) <+ cgate * ddt(V(supply_filtered, vss));

        // Supply above the fast pole, zero at dc. With ng held by the large CF, the outputs' ripple
        // rises faster than one feedthrough capacitance gives above 1 MHz.
        I(supply_fast, vss) <+ V(supply_fast, vss);
        I(supply_fast, vss) <+ ddt(V(supply_fast, vss) - V(vdd, vss)) / (2 * `M_PI * fast_pole);
        I(iout1, vss) <+ cfast * ddt(V(supply_fast, vss));
        I(iout2, vss) <+ cfast * ddt(V(supply_fast, vss));

        // Ripple feedthrough through the sinks' gates, and the output capacitance
        I(iout1, vss) <+ csup * ddt(V(vdd, vss));
        I(iout2, vss) <+ csup * ddt(V(vdd, vss));
        I(iout1, vss) <+ ddt(cout * V(iout1, vss));
        I(iout2, vss) <+ ddt(cout * V(iout2, vss));

        // Supply current
        I(vdd, vss) <+ idd * (1 + idd_tc * dtemp) * on_term;

        // Own noise of each output, which stops with its current
        I(iout1, vss) <+ white_noise(pow(own_white * on_term * knee1, 2) * trim, "own_white");
        I(iout1, vss) <+ flicker_noise(pow(own_flicker * on_term * knee1, 2) * trim, own_exponent, "own_flicker");
        I(iout2, vss) <+ white_noise(pow(own_white * on_term * knee2, 2) * trim, "own_white");
        I(iout2, vss) <+ flicker_noise(pow(own_flicker * on_term * knee2, 2) * trim, own_exponent, "own_flicker");

        // Shared gate noise through the filter pole, 1 V per A on a 1 ohm node. Keep every branch of
        // the node against vss: written as I(gate_noise) alone, its ddt() term was lost in .noise.
        I(gate_noise, vss) <+ V(gate_noise, vss);
        I(gate_noise, vss) <+ ddt(V(gate_noise, vss)) / (2 * `M_PI * shared_pole);
        I(gate_noise, vss) <+ white_noise(pow(shared_white * on_term, 2) * trim, "shared_white");
        I(gate_noise, vss) <+ flicker_noise(pow(shared_flicker * on_term, 2) * trim, shared_exponent, "shared_flicker");
        I(iout1, vss) <+ V(gate_noise, vss) * knee1;
        I(iout2, vss) <+ V(gate_noise, vss) * knee2;
    end
endmodule
