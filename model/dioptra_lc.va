// dioptra-lc behavioural model: the tank, its loss, a saturating negative conductance and the buffers.
// Parameters come from block simulations of the transistors at one corner (dioptra_lc/model_bench.py).
// Continuous-time only, for OpenVAF.

`include "constants.vams"
`include "disciplines.vams"

module dioptra_lc(VDD, VSS, EN, IREF, VTUNE, B4, B3, B2, B1, B0, T3, T2, T1, T0, OUTP, OUTN);
    inout VDD, VSS, EN, IREF, VTUNE, B4, B3, B2, B1, B0, T3, T2, T1, T0, OUTP, OUTN;
    electrical VDD, VSS, EN, IREF, VTUNE, B4, B3, B2, B1, B0, T3, T2, T1, T0, OUTP, OUTN;
    electrical TANKP, TANKN, CURRENT;

    // coil with its leads: series L and R, shunt C and G
    parameter real coil_l = 2e-9 from (0:inf);
    parameter real coil_r = 0.6 from [0:inf);
    parameter real coil_c = 0 from [0:inf);
    parameter real coil_g = 0 from [0:inf);

    // tank capacitance, large signal, at B = 0: fixed part and varactor C-V, rising with VTUNE
    parameter real cap_fixed = 1.5e-12 from (0:inf);
    parameter real cap_tune = 0.05e-12 from [0:inf);
    parameter real tune_mid = 0.9;
    parameter real tune_width = 0.4 from (0:inf);

    // bank bits, capacitance and loss each
    parameter real cap_bit0 = 25e-15, cap_bit1 = 50e-15, cap_bit2 = 100e-15, cap_bit3 = 200e-15, cap_bit4 = 400e-15;
    parameter real loss_bit0 = 0, loss_bit1 = 0, loss_bit2 = 0, loss_bit3 = 0, loss_bit4 = 0;

    // loss of the core side at B = 0, and its change over the tune range; the fit against amplitude
    // shares it with the pair's conductance, so it can come out slightly negative
    parameter real loss_fixed = 1e-3;
    parameter real loss_tune = 0;

    // negative conductance at T = 8: small-signal value and saturation current
    parameter real gm_neg = 10e-3 from (0:inf);
    parameter real current_sat = 2e-3 from (0:inf);
    parameter real gm_exponent = 0.8 from [0:2];

    // tail units: 15 fixed and 2 to 16 switched, so 31 at T = 8
    parameter real units_fixed = 15;
    parameter real unit_current = 66.7e-6 from (0:inf);
    parameter real supply_fixed = 1.3e-3 from [0:inf);

    // buffers: differential gain to OUTP - OUTN and the outputs' common level
    parameter real out_gain = 0.75;
    parameter real out_level = 0.5;

    // tank common mode, below VDD
    parameter real tank_drop = 1.0;
    parameter real common_r = 1e3 from (0:inf);

    // reference pin, a diode seen from IREF, and its nominal current
    parameter real ref_voltage = 0.65;
    parameter real ref_r = 1e3 from (0:inf);
    parameter real ref_current = 200e-6 from (0:inf);

    // charge put into the tank on a rising enable edge, to start it as a real part's imbalance does
    parameter real kick_charge = 2e-15;

    // logic threshold width of the code and enable pins
    parameter real logic_width = 0.05 from (0:inf);

    real vdd, half, enable, b0, b1, b2, b3, b4, t0, t1, t2, t3;
    real tail_units, scale, gm, isat, capacitance, loss, v, common;

    analog function real level;
        input pin, threshold, width;
        real pin, threshold, width;
        level = 0.5 * (1 + tanh((pin - threshold) / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        half = vdd / 2;
        enable = level(V(EN, VSS), half, logic_width);
        b0 = level(V(B0, VSS), half, logic_width);
        b1 = level(V(B1, VSS), half, logic_width);
        b2 = level(V(B2, VSS), half, logic_width);
        b3 = level(V(B3, VSS), half, logic_width);
        b4 = level(V(B4, VSS), half, logic_width);
        t0 = level(V(T0, VSS), half, logic_width);
        t1 = level(V(T1, VSS), half, logic_width);
        t2 = level(V(T2, VSS), half, logic_width);
        t3 = level(V(T3, VSS), half, logic_width);

        // reference pin
        V(IREF, VSS) <+ ref_voltage + ref_r * I(IREF, VSS);

        // tail current against its value at T = 8, and the reference that feeds it
        tail_units = units_fixed + 2 * t0 + 4 * t1 + 8 * t2 + 16 * t3;
        scale = max(I(IREF, VSS) / ref_current, 0) * tail_units / (units_fixed + 16);
        gm = enable * gm_neg * pow(scale + 1e-9, gm_exponent);
        isat = enable * current_sat * scale + 1e-12;

        // tank
        capacitance = cap_fixed + cap_tune * tanh((V(VTUNE, VSS) - tune_mid) / tune_width)
            + b0 * cap_bit0 + b1 * cap_bit1 + b2 * cap_bit2 + b3 * cap_bit3 + b4 * cap_bit4;
        loss = loss_fixed + loss_tune * tanh((V(VTUNE, VSS) - tune_mid) / tune_width)
            + b0 * loss_bit0 + b1 * loss_bit1 + b2 * loss_bit2 + b3 * loss_bit3 + b4 * loss_bit4;
        v = V(TANKP, TANKN);

        // coil current held as the voltage of CURRENT: L di/dt + R i = v
        I(CURRENT) <+ ddt(coil_l * V(CURRENT)) + coil_r * V(CURRENT) - v;
        I(TANKP, TANKN) <+ V(CURRENT);
        I(TANKP, TANKN) <+ coil_g * v + ddt(coil_c * v);
        I(TANKP, TANKN) <+ loss * v + ddt(capacitance * v);
        I(TANKP, TANKN) <+ -isat * tanh(gm * v / isat);
        I(TANKN, TANKP) <+ kick_charge * ddt(enable);

        // common mode, held without loading the tank differentially
        common = (V(TANKP, VSS) + V(TANKN, VSS)) / 2 - (vdd - tank_drop);
        I(TANKP, VSS) <+ common / common_r;
        I(TANKN, VSS) <+ common / common_r;

        // buffers
        V(OUTP, VSS) <+ out_level + out_gain * v / 2;
        V(OUTN, VSS) <+ out_level - out_gain * v / 2;

        // supply: tail, buffers and bias
        I(VDD, VSS) <+ enable * (supply_fixed + unit_current * tail_units * max(I(IREF, VSS) / ref_current, 0));
    end
endmodule
