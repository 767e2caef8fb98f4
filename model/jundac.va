`include "constants.vams"
`include "disciplines.vams"

module jundac(AVDD, AVSS, DVDD, DVSS, IREF, PAD,
              SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, SEL8, SEL9, SEL10, SEL11, EN);
    inout AVDD, AVSS, DVDD, DVSS, IREF, PAD;
    input SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, SEL8, SEL9, SEL10, SEL11, EN;
    electrical AVDD, AVSS, DVDD, DVSS, IREF, PAD;
    electrical SEL0, SEL1, SEL2, SEL3, SEL4, SEL5, SEL6, SEL7, SEL8, SEL9, SEL10, SEL11, EN;
    electrical CORE;

    // group currents at CORE = 0 and the reference current they were fitted at
    parameter real i0 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i1 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i2 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i3 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i4 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i5 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i6 = 32 * 1e-3 / 255 from (0:inf);
    parameter real i7 = 1 * 1e-3 / 255 from (0:inf);
    parameter real i8 = 2 * 1e-3 / 255 from (0:inf);
    parameter real i9 = 4 * 1e-3 / 255 from (0:inf);
    parameter real i10 = 8 * 1e-3 / 255 from (0:inf);
    parameter real i11 = 16 * 1e-3 / 255 from (0:inf);
    parameter real iref = 31.37e-6 from (0:inf);
    parameter real vref = 1.2 from (0:inf);

    // group output conductances
    parameter real g0 = 0;
    parameter real g1 = 0;
    parameter real g2 = 0;
    parameter real g3 = 0;
    parameter real g4 = 0;
    parameter real g5 = 0;
    parameter real g6 = 0;
    parameter real g7 = 0;
    parameter real g8 = 0;
    parameter real g9 = 0;
    parameter real g10 = 0;
    parameter real g11 = 0;

    // pad leakage into the macro, a quadratic in V(PAD)
    parameter real leak0 = 0;
    parameter real leak1 = 0;
    parameter real leak2 = 0;

    // pad network and switch lines
    parameter real rs = 150 from (0:inf);
    parameter real cpad = 2e-12 from [0:inf);
    parameter real ccore = 1e-12 from [0:inf);
    parameter real vwidth = 0.05 from (0:inf);

    // DVDD below which the absent-supply detector powers the DAC down
    // At tt the transistors' full scale falls to half at DVDD = 0.530 V on a
    // 10 mV/us ramp, and from 90 % to 10 % within 2 mV, as the shifters' latches flip.
    parameter real vdetect = 0.53 from (0:inf);
    parameter real vdetect_width = 0.01 from (0:inf);

    // IREF shunt to AVSS in power-down, 22.9 mV against the 31.37 uA sink at tt
    parameter real rshunt = 730 from (0:inf);

    // terms that can be switched off (0 off, 1 on)
    parameter integer mismatch = 1 from [0:1];
    parameter integer resistance = 1 from [0:1];
    parameter integer leakage = 1 from [0:1];
    parameter integer capacitance = 1 from [0:1];

    real unit, scale, vcore, vpad, half;
    real s0, s1, s2, s3, s4, s5, s6, s7, s8, s9, s10, s11;
    real u0, u1, u2, u3, u4, u5, u6, u7, u8, u9, u10, u11;
    real on, off, enabled;

    analog function real steered;
        input vsel, half, width;
        real vsel, half, width;
        steered = 0.5 * (1 + tanh((vsel - half) / width));
    endfunction

    analog function real group;
        input fitted, weight, unit, exact;
        real fitted, weight, unit;
        integer exact;
        group = exact ? fitted : weight * unit;
    endfunction

    analog begin
        // switch states
        half = V(DVDD, DVSS) / 2;
        s0 = steered(V(SEL0, DVSS), half, vwidth);
        s1 = steered(V(SEL1, DVSS), half, vwidth);
        s2 = steered(V(SEL2, DVSS), half, vwidth);
        s3 = steered(V(SEL3, DVSS), half, vwidth);
        s4 = steered(V(SEL4, DVSS), half, vwidth);
        s5 = steered(V(SEL5, DVSS), half, vwidth);
        s6 = steered(V(SEL6, DVSS), half, vwidth);
        s7 = steered(V(SEL7, DVSS), half, vwidth);
        s8 = steered(V(SEL8, DVSS), half, vwidth);
        s9 = steered(V(SEL9, DVSS), half, vwidth);
        s10 = steered(V(SEL10, DVSS), half, vwidth);
        s11 = steered(V(SEL11, DVSS), half, vwidth);

        // power-down, pad leakage only
        // The groups carry current again as soon as EN rises, because the bias
        // wake-up time is not fitted.
        enabled = steered(V(EN, DVSS), half, vwidth) * steered(V(DVDD, DVSS), vdetect, vdetect_width);

        // reference branch, a resistor in place of the diode-connected units,
        // and the pin shunted to AVSS in power-down
        I(AVDD, IREF) <+ enabled * V(AVDD, IREF) * iref / vref;
        I(IREF, AVSS) <+ (1 - enabled) * V(IREF, AVSS) / rshunt;
        scale = V(AVDD, IREF) / vref;

        // unit mismatch: without it every group carries its weight in mean units
        unit = (i0 + i1 + i2 + i3 + i4 + i5 + i6 + i7 + i8 + i9 + i10 + i11) / 255;
        u0 = scale * group(i0, 32, unit, mismatch);
        u1 = scale * group(i1, 32, unit, mismatch);
        u2 = scale * group(i2, 32, unit, mismatch);
        u3 = scale * group(i3, 32, unit, mismatch);
        u4 = scale * group(i4, 32, unit, mismatch);
        u5 = scale * group(i5, 32, unit, mismatch);
        u6 = scale * group(i6, 32, unit, mismatch);
        u7 = scale * group(i7, 1, unit, mismatch);
        u8 = scale * group(i8, 2, unit, mismatch);
        u9 = scale * group(i9, 4, unit, mismatch);
        u10 = scale * group(i10, 8, unit, mismatch);
        u11 = scale * group(i11, 16, unit, mismatch);

        // output resistance: each switched-on group loses G_k V(CORE)
        vcore = resistance ? V(CORE, AVSS) : 0;
        on = s0 * (u0 - g0 * vcore) + s1 * (u1 - g1 * vcore) + s2 * (u2 - g2 * vcore)
           + s3 * (u3 - g3 * vcore) + s4 * (u4 - g4 * vcore) + s5 * (u5 - g5 * vcore)
           + s6 * (u6 - g6 * vcore) + s7 * (u7 - g7 * vcore) + s8 * (u8 - g8 * vcore)
           + s9 * (u9 - g9 * vcore) + s10 * (u10 - g10 * vcore) + s11 * (u11 - g11 * vcore);
        I(AVDD, CORE) <+ enabled * on;

        // switched-off groups steer to AVSS
        off = (1 - s0) * u0 + (1 - s1) * u1 + (1 - s2) * u2 + (1 - s3) * u3
            + (1 - s4) * u4 + (1 - s5) * u5 + (1 - s6) * u6 + (1 - s7) * u7
            + (1 - s8) * u8 + (1 - s9) * u9 + (1 - s10) * u10 + (1 - s11) * u11;
        I(AVDD, AVSS) <+ enabled * off;

        // series resistor
        I(CORE, PAD) <+ V(CORE, PAD) / rs;

        // pad leakage
        vpad = V(PAD, AVSS);
        if (leakage)
            I(PAD, AVSS) <+ leak0 + leak1 * vpad + leak2 * vpad * vpad;

        // pad and core capacitance
        if (capacitance) begin
            I(PAD, AVSS) <+ cpad * ddt(V(PAD, AVSS));
            I(CORE, AVSS) <+ ccore * ddt(V(CORE, AVSS));
        end
    end
endmodule
