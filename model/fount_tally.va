// fount-tally behavioural model

`include "constants.vams"
`include "disciplines.vams"

module fount_tally(VDD, VSS, SP, SN, VREF, EN, PULSE, SLOPE, READY, CAL_SEL,
                   TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, SP, SN, VREF, EN, PULSE, SLOPE, READY, CAL_SEL;
    inout TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, SP, SN, VREF, EN, PULSE, SLOPE, READY, CAL_SEL;
    electrical TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

    // input resistance, reference divider, summing node and integrator output
    electrical A, M, VK, S, VP, OUT, ZA, ZB;
    electrical T50, T100, T300, T500;

    // decision states: window, reversal timer, handover, swap timer, one-shot
    electrical QW, X, QH, W, XP;

    // input resistance and its split at VK
    parameter real r = 250e3 from (0:inf);
    parameter real k = 0.0728 from (0:0.5);
    parameter real rc = 45.8e3 from (0:inf);
    parameter real ron = 500 from (0:inf);

    // trim array
    parameter real cfix = 3.8e-12 from (0:inf);
    parameter real cunit = 46e-15 from [0:inf);

    // reference divider unit
    parameter real rdiv = 50e3 from (0:inf);

    // summing node and VP
    parameter real cs = 50e-15 from [0:inf);
    parameter real cvp = 20e-15 from (0:inf);

    // reversal: decision delay t0 + v1/slope, break-before-make gap
    parameter real t0 = 50e-9 from (0:inf);
    parameter real v1 = 0 from (-0.05:0.05);
    parameter real tgap = 5e-9 from [0:inf);

    // OTA
    parameter real a0 = 1e4 from (1:inf);
    parameter real fu = 3.5e6 from (0:inf);
    parameter real rout = 3e3 from (0:inf);
    parameter real vos_a = 0 from (-0.01:0.01);
    parameter real vos_b = 0 from (-0.01:0.01);

    // handover hysteresis, swap dwell, parked output settling, one-shot width
    parameter real vhys = 5e-3 from (0:0.1);
    parameter real tswap = 1e-6 from (0:inf);
    parameter real tpark = 100e-9 from (0:inf);
    parameter real tpulse = 2e-6 from (0:inf);

    // regenerative comparator nodes and output drive
    parameter real tregen = 0.2e-9 from (0:inf);
    parameter real rdrive = 1e3 from (0:inf);

    // Regeneration with a loop gain of 1.5 gives stable states at +-0.86 and a flip
    // when the input term passes 0.2085, so the input gain sets the trip in volts.
    localparam real loop = 1.5;
    localparam real flip = 0.2085;
    localparam real sharp = 0.005;

    // State nodes carry 1 nA per V/s, which keeps their residuals far above abstol.
    localparam real gs = 1e-9;

    real vdd, half, bit5, bit4, bit3, bit2, bit1, bit0, code, cint, cal;
    real shunt1, shunt2, tap1, tap2, on1, on2, xon, rate, x;
    real watch, tap, uw, uh, hand, owner_a, owner_b, vd_a, vd_b, ymid, ylo, yhi, omega;
    real slope, ready, pulse, ramp, low_a, high_a, low_b, high_b;
    real gon, goff;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        half = 0.5 * vdd;
        gon = 1 / ron;
        goff = 1e-12;

        // read the trim bits and the calibration select as logic levels
        bit5 = level(V(TRIM5, VSS), half, 0.02);
        bit4 = level(V(TRIM4, VSS), half, 0.02);
        bit3 = level(V(TRIM3, VSS), half, 0.02);
        bit2 = level(V(TRIM2, VSS), half, 0.02);
        bit1 = level(V(TRIM1, VSS), half, 0.02);
        bit0 = level(V(TRIM0, VSS), half, 0.02);
        code = 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
        cint = cfix + code * cunit;
        cal = level(V(CAL_SEL, VSS), half, 0.02);

        // divide the reference: 2 units overshoot T500, 4 to T300, 4 to T100, 1 to T50, 1 to VSS
        I(VREF, T500) <+ V(VREF, T500) / (2 * rdiv);
        I(T500, T300) <+ V(T500, T300) / (4 * rdiv);
        I(T300, T100) <+ V(T300, T100) / (4 * rdiv);
        I(T100, T50) <+ V(T100, T50) / rdiv;
        I(T50, VSS) <+ V(T50, VSS) / rdiv;

        // time the reversal from the window decision
        xon = t0 / (2 * t0 - tgap);
        rate = xon / t0;
        x = V(X, VSS);
        I(X, VSS) <+ gs * ddt(V(X, VSS));
        I(X, VSS) <+ -gs * rate * tanh((level(V(QW, VSS), 0, sharp) - x) / 0.01);
        I(X, VSS) <+ -gs * 1e-3 * (level(V(QW, VSS), 0, sharp) - x);
        on2 = level(x, xon, sharp);
        on1 = level(1 - x, xon, sharp);

        // reversal switches: phase 2 feeds R from SN and puts SP on VP, phase 1 the reverse
        shunt1 = goff + gon * on1 * (1 - cal);
        shunt2 = goff + gon * on2 * (1 - cal);
        tap1 = goff + gon * on1 * cal;
        tap2 = goff + gon * on2 * cal;
        I(SP, A) <+ shunt1 * V(SP, A);
        I(SN, VP) <+ shunt1 * V(SN, VP);
        I(SN, A) <+ shunt2 * V(SN, A);
        I(SP, VP) <+ shunt2 * V(SP, VP);

        // calibration path: the tap enters after Rc, ground through Rc
        I(T50, M) <+ tap1 * V(T50, M);
        I(VSS, VP) <+ tap1 * V(VSS, VP);
        I(VSS, A) <+ tap2 * V(VSS, A);
        I(T50, VP) <+ tap2 * V(T50, VP);

        // input resistance: Rc, the rest, and k*R from VK to S
        I(A, M) <+ V(A, M) / rc;
        I(M, VK) <+ V(M, VK) / (r * (1 - k) - rc - ron);
        I(VK, S) <+ V(VK, S) / (k * r);
        I(VP, VSS) <+ cvp * ddt(V(VP, VSS));
        I(S, VSS) <+ cs * ddt(V(S, VSS));

        // window comparator: OUT - VK against the tap that its own state selects, run past by v1
        watch = level(V(QW, VSS), 0, sharp);
        tap = watch * (V(T500, VSS) + v1) + (1 - watch) * (V(T100, VSS) - v1);
        uw = V(OUT, VK) - tap;
        I(QW, VSS) <+ gs * tregen * ddt(V(QW, VSS));
        I(QW, VSS) <+ -gs * (tanh(-uw * flip / 1e-6 + loop * V(QW, VSS)) - V(QW, VSS));

        // handover comparator: OUT - VP against the centre tap, hysteresis vhys
        uh = V(OUT, VP) - V(T300, VSS);
        I(QH, VSS) <+ gs * tregen * ddt(V(QH, VSS));
        I(QH, VSS) <+ -gs * (tanh(uh * 2 * flip / vhys + loop * V(QH, VSS)) - V(QH, VSS));
        hand = level(V(QH, VSS), 0, sharp);

        // hand over the integration a dwell after the centre crossing, A above the centre
        I(W, VSS) <+ gs * ddt(V(W, VSS));
        I(W, VSS) <+ -gs * (0.5 / tswap) * tanh((hand - V(W, VSS)) / 0.01);
        I(W, VSS) <+ -gs * 1e-3 * (hand - V(W, VSS));
        owner_a = level(V(W, VSS), 0.5, sharp);
        owner_b = 1 - owner_a;

        // OTAs: one pole at fu/a0, unity gain at fu, output clipped 50 mV inside the rails.
        // The idle OTA parks its output at the centre tap, where its storage loop holds it, so
        // it meets OUT off its level when it takes over.
        omega = 2 * `M_PI * fu;
        vd_a = V(VP, S) + vos_a;
        vd_b = V(VP, S) + vos_b;
        ymid = V(T300, VSS);
        ylo = 0.05;
        yhi = vdd - 0.05;
        low_a = 0.005 * ln(1 + limexp((ylo - V(ZA, VSS)) / 0.005));
        high_a = 0.005 * ln(1 + limexp((V(ZA, VSS) - yhi) / 0.005));
        low_b = 0.005 * ln(1 + limexp((ylo - V(ZB, VSS)) / 0.005));
        high_b = 0.005 * ln(1 + limexp((V(ZB, VSS) - yhi) / 0.005));
        I(ZA, VSS) <+ gs * ddt(V(ZA, VSS));
        I(ZA, VSS) <+ -gs * owner_a * omega * (vd_a - (V(ZA, VSS) - ymid) / a0 + 100 * (low_a - high_a));
        I(ZA, VSS) <+ gs * owner_b * V(ZA, T300) / tpark;
        I(ZB, VSS) <+ gs * ddt(V(ZB, VSS));
        I(ZB, VSS) <+ -gs * owner_b * omega * (vd_b - (V(ZB, VSS) - ymid) / a0 + 100 * (low_b - high_b));
        I(ZB, VSS) <+ gs * owner_a * V(ZB, T300) / tpark;
        I(OUT, ZA) <+ (owner_a / rout + 1e-12) * V(OUT, ZA);
        I(OUT, ZB) <+ (owner_b / rout + 1e-12) * V(OUT, ZB);

        // integrating capacitance, OUT to S
        I(OUT, S) <+ ddt(cint * V(OUT, S));

        // one-shot: PULSE while its follower trails the slope state
        slope = level(V(QW, VSS), 0, sharp);
        ramp = V(XP, VSS);
        I(XP, VSS) <+ gs * ddt(V(XP, VSS));
        I(XP, VSS) <+ -gs * (0.5 / tpulse) * tanh((slope - ramp) / 0.01);
        I(XP, VSS) <+ -gs * 1e-3 * (slope - ramp);
        pulse = level((slope - ramp) * (slope - ramp), 0.25, 0.01);

        // READY once enabled and the supply is overshoot 1.0 V
        ready = level(V(EN, VSS), half, 0.02) * level(vdd, 1.0, 0.01);

        // outputs
        I(SLOPE, VSS) <+ (V(SLOPE, VSS) - slope * vdd) / rdrive;
        I(PULSE, VSS) <+ (V(PULSE, VSS) - pulse * vdd) / rdrive;
        I(READY, VSS) <+ (V(READY, VSS) - ready * vdd) / rdrive;
    end
endmodule
