// Texora behavioural model

`include "constants.vams"
`include "disciplines.vams"

module texora(VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;

    // supply of the block benches
    parameter real vdd0 = 1.2;

    // diodes: VBE at the bench current ib0 T/T0 (Q1 two units, Q8 sixteen)
    parameter real ib0 = 1e-6;
    parameter real q1_vbe0 = 0.647;
    parameter real q1_vg = 1.17;
    parameter real q1_eta = 3.0;
    parameter real q1_n = 1.0;
    parameter real q1_n_tc = 0.0;
    parameter real q8_vbe0 = 0.592;
    parameter real q8_vg = 1.17;
    parameter real q8_eta = 3.0;
    parameter real q8_n = 1.0;
    parameter real q8_n_tc = 0.0;

    // resistors at 27 C, with their temperature coefficients
    parameter real r1a = 367e3;
    parameter real r1a_tc1 = 0.0;
    parameter real r1a_tc2 = 0.0;
    parameter real r1b = 367e3;
    parameter real r1b_tc1 = 0.0;
    parameter real r1b_tc2 = 0.0;
    parameter real r3 = 205e3;
    parameter real r3_tc1 = 0.0;
    parameter real r3_tc2 = 0.0;

    // R0 at code 16, its step per code and its temperature coefficients
    parameter real r0 = 52e3;
    parameter real r0_lsb = 580.0;
    parameter real r0_tc1 = 0.0;
    parameter real r0_tc2 = 0.0;

    // mirror ratios I2/I1 and I3/I1
    parameter real m2 = 1.0;
    parameter real m2_tc1 = 0.0;
    parameter real m2_tc2 = 0.0;
    parameter real m2_vdd = 0.0;
    parameter real m3 = 1.0;
    parameter real m3_tc1 = 0.0;
    parameter real m3_tc2 = 0.0;
    parameter real m3_vdd = 0.0;

    // amplifier input offset va - vb, buffer offset VREF - VBG
    parameter real vos = 0.0;
    parameter real vos_tc1 = 0.0;
    parameter real vos_tc2 = 0.0;
    parameter real vos_vdd = 0.0;
    parameter real vbuf = 0.0;
    parameter real vbuf_tc1 = 0.0;
    parameter real vbuf_tc2 = 0.0;
    parameter real vbuf_vdd = 0.0;

    real t0, t, dt, vt, dvdd, supply, threshold, code;
    real ib, vbe1, vbe8, n1, n8;
    real ra, rb, rc, rz, ma, mc, offset;
    real low, high, va, vb, i1, h, step;
    real lo_i, hi_i, i_r0, f;
    real vbg;
    integer k, j;

    analog begin
        t0 = 300.15;
        t = $temperature;
        dt = t - t0;
        vt = `P_K * t / `P_Q;
        supply = V(VDD, VSS);
        dvdd = supply - vdd0;

        // trim code from the pins
        threshold = supply / 2;
        code = 0;
        if (V(TRIM0, VSS) > threshold) code = code + 1;
        if (V(TRIM1, VSS) > threshold) code = code + 2;
        if (V(TRIM2, VSS) > threshold) code = code + 4;
        if (V(TRIM3, VSS) > threshold) code = code + 8;
        if (V(TRIM4, VSS) > threshold) code = code + 16;

        // resistors, mirror and offsets at this temperature and supply
        ra = r1a * (1 + r1a_tc1 * dt + r1a_tc2 * dt * dt);
        rb = r1b * (1 + r1b_tc1 * dt + r1b_tc2 * dt * dt);
        rc = r3 * (1 + r3_tc1 * dt + r3_tc2 * dt * dt);
        rz = (r0 + r0_lsb * (16 - code)) * (1 + r0_tc1 * dt + r0_tc2 * dt * dt);
        ma = m2 * (1 + m2_tc1 * dt + m2_tc2 * dt * dt) + m2_vdd * dvdd;
        mc = m3 * (1 + m3_tc1 * dt + m3_tc2 * dt * dt) + m3_vdd * dvdd;
        offset = vos + vos_tc1 * dt + vos_tc2 * dt * dt + vos_vdd * dvdd;

        // diode voltages at the bench current
        ib = ib0 * t / t0;
        vbe1 = q1_vg - (q1_vg - q1_vbe0) * t / t0 - q1_eta * vt * ln(t / t0);
        vbe8 = q8_vg - (q8_vg - q8_vbe0) * t / t0 - q8_eta * vt * ln(t / t0);
        n1 = q1_n + q1_n_tc * dt;
        n8 = q8_n + q8_n_tc * dt;

        // Solve the core by bisection on va: I1 = va/R1A + IQ1(va), vb = va - vos,
        // and I2 = vb/R1B + IR0 with vb - IR0 R0 = VBE8(IR0), until I2 = m2 I1.
        // The bracket of three n VT either side of Q1's bench voltage holds the
        // running state only; below it lie the zero-current and resistive states.
        low = vbe1 - 3 * n1 * vt;
        high = vbe1 + 3 * n1 * vt;
        for (k = 0; k < 60; k = k + 1) begin
            va = (low + high) / 2;
            i1 = va / ra + ib * exp((va - vbe1) / (n1 * vt));
            vb = va - offset;

            // current in R0 and Q8, by bisection on its logarithm
            lo_i = ln(ib * 1e-4);
            hi_i = ln(ib * 1e4);
            for (j = 0; j < 60; j = j + 1) begin
                step = (lo_i + hi_i) / 2;
                f = vb - exp(step) * rz - (vbe8 + n8 * vt * (step - ln(ib)));
                if (f > 0)
                    lo_i = step;
                else
                    hi_i = step;
            end
            i_r0 = exp((lo_i + hi_i) / 2);

            h = vb / rb + i_r0 - ma * i1;
            if (h > 0)
                low = va;
            else
                high = va;
        end
        va = (low + high) / 2;
        i1 = va / ra + ib * exp((va - vbe1) / (n1 * vt));

        // output leg into R3, then the buffer
        vbg = mc * i1 * rc;
        V(VREF, VSS) <+ vbg + vbuf + vbuf_tc1 * dt + vbuf_tc2 * dt * dt + vbuf_vdd * dvdd;
    end
endmodule
