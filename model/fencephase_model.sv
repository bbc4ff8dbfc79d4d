// fencephase real-number model

`timescale 1ns/1ps

package fencephase_complex;

    class complex_number;
        real re;
        real im;

        function new(real re_part = 0.0, real im_part = 0.0);
            re = re_part;
            im = im_part;
        endfunction
    endclass

    function automatic complex_number cx(real re_part, real im_part);
        complex_number z = new(re_part, im_part);
        return z;
    endfunction

    function automatic complex_number cadd(complex_number a, complex_number b);
        return cx(a.re + b.re, a.im + b.im);
    endfunction

    function automatic complex_number csub(complex_number a, complex_number b);
        return cx(a.re - b.re, a.im - b.im);
    endfunction

    function automatic complex_number cmul(complex_number a, complex_number b);
        return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    endfunction

    function automatic complex_number cdiv(complex_number a, complex_number b);
        real norm = b.re * b.re + b.im * b.im;
        return cx((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
    endfunction

    function automatic complex_number parallel(complex_number a, complex_number b);
        return cdiv(cmul(a, b), cadd(a, b));
    endfunction

    function automatic real magnitude(complex_number z);
        return $sqrt(z.re * z.re + z.im * z.im);
    endfunction

    function automatic real angle_deg(complex_number z);
        return $atan2(z.im, z.re) * 180.0 / 3.14159265358979;
    endfunction

    // Wrap a phase difference into (-180, 180]
    function automatic real wrap_deg(real phase);
        while (phase > 180.0) phase -= 360.0;
        while (phase <= -180.0) phase += 360.0;
        return phase;
    endfunction

    // Gamma = (Z - Z0) / (Z + Z0)
    function automatic complex_number reflection(complex_number z, real z0);
        return cdiv(csub(z, cx(z0, 0.0)), cadd(z, cx(z0, 0.0)));
    endfunction

    // Four-port hybrid, ports 1 IN, 2 THRU, 3 CPL, 4 ISO
    class hybrid_sparameters;
        complex_number s21, s31, s41, s42, s43;
        complex_number s22, s23, s32, s33;
    endclass

    // T = S41 + [S42 S43] Gamma (I - S_LL Gamma)^-1 [S21 S31]^T
    // with Gamma = diag(gamma_a, gamma_b) on ports 2 and 3.
    function automatic complex_number transmission(hybrid_sparameters s,
                                                   complex_number gamma_a,
                                                   complex_number gamma_b);
        complex_number m11, m12, m21, m22, det, u2, u3;

        // form M = I - S_LL Gamma
        m11 = csub(cx(1.0, 0.0), cmul(s.s22, gamma_a));
        m12 = csub(cx(0.0, 0.0), cmul(s.s23, gamma_b));
        m21 = csub(cx(0.0, 0.0), cmul(s.s32, gamma_a));
        m22 = csub(cx(1.0, 0.0), cmul(s.s33, gamma_b));
        det = csub(cmul(m11, m22), cmul(m12, m21));

        // solve M u = [S21 S31]^T
        u2 = cdiv(csub(cmul(m22, s.s21), cmul(m12, s.s31)), det);
        u3 = cdiv(csub(cmul(m11, s.s31), cmul(m21, s.s21)), det);

        return cadd(s.s41, cadd(cmul(cmul(s.s42, gamma_a), u2),
                                cmul(cmul(s.s43, gamma_b), u3)));
    endfunction

endpackage

module fencephase_model #(
    parameter string PARAM_FILE = "model/typical.params"
) (
    input  logic [5:0] code,
    input  real        ripple_v,
    input  real        ripple_hz,
    output real        vctl,
    output real        phase_deg,
    output real        loss_db
);

    import fencephase_complex::*;

    localparam real PI = 3.14159265358979;
    localparam real Z0 = 50.0;
    localparam int PARAM_COUNT = 54;

    // Parameter names, in the order of the file that benches/model_bench.py writes
    string names [0:PARAM_COUNT-1] = '{
        "dac_zero", "dac_lsb", "gain", "offset",
        "vgb", "cv_min", "cv_slope", "cv_channel", "v0", "vw", "q_knee",
        "rs_on", "rs_off", "rs_peak", "v_peak", "w_peak",
        "c_dispersion", "r_dispersion", "fit_frequency",
        "l1", "zc1_re", "zc1_im", "l2",
        "cdc_a_re", "cdc_a_im", "cdc_b_re", "cdc_b_im",
        "cdc_c_re", "cdc_c_im", "cdc_d_re", "cdc_d_im",
        "coil_q", "q_frequency", "frequency",
        "s21_re", "s21_im", "s31_re", "s31_im", "s41_re", "s41_im",
        "s42_re", "s42_im", "s43_re", "s43_im",
        "s22_re", "s22_im", "s23_re", "s23_im",
        "s32_re", "s32_im", "s33_re", "s33_im",
        "ripple_h_1mhz", "ripple_h_10mhz"};
    real values [0:PARAM_COUNT-1];
    bit  seen [0:PARAM_COUNT-1];

    real dac_zero, dac_lsb, gain, offset;
    real vgb, cv_min, cv_slope, cv_channel, v0, vw, q_knee;
    real rs_on, rs_off, rs_peak, v_peak, w_peak;
    real c_dispersion, r_dispersion, fit_frequency;
    real l1, l2, coil_q, q_frequency, frequency;
    complex_number zc1, cdc_a, cdc_b, cdc_c, cdc_d;
    real ripple_h_1mhz, ripple_h_10mhz;
    hybrid_sparameters hybrid = new;
    bit  loaded = 1'b0;

    function automatic int slot_of(string name);
        for (int i = 0; i < PARAM_COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(string name);
        int slot = slot_of(name);
        if (slot < 0)
            $fatal(1, "fencephase_model: no parameter named %s", name);
        return values[slot];
    endfunction

    function automatic complex_number complex_parameter(string name);
        return cx(value_of({name, "_re"}), value_of({name, "_im"}));
    endfunction

    // Read the parameter file
    initial begin
        string file_name, line, name, rest;
        int fd, slot, missing;
        real value;

        file_name = PARAM_FILE;
        void'($value$plusargs("fencephase_params=%s", file_name));
        fd = $fopen(file_name, "r");
        if (fd == 0)
            $fatal(1, "fencephase_model: cannot open %s", file_name);

        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            name = "";
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            // a name, a number and at most a comment
            rest = "#";
            if ($sscanf(line, "%s %f %s", name, value, rest) < 2 || rest.substr(0, 0) != "#")
                $fatal(1, "fencephase_model: garbled line in %s: %s", file_name, line);
            slot = slot_of(name);
            if (slot < 0)
                $fatal(1, "fencephase_model: unknown parameter %s in %s", name, file_name);
            if (seen[slot])
                $fatal(1, "fencephase_model: %s given twice in %s", name, file_name);
            values[slot] = value;
            seen[slot] = 1'b1;
        end
        $fclose(fd);

        missing = 0;
        for (int i = 0; i < PARAM_COUNT; i++)
            if (!seen[i]) begin
                $display("fencephase_model: %s missing from %s", names[i], file_name);
                missing++;
            end
        if (missing != 0)
            $fatal(1, "fencephase_model: %0d parameters missing", missing);

        dac_zero = value_of("dac_zero");
        dac_lsb = value_of("dac_lsb");
        gain = value_of("gain");
        offset = value_of("offset");
        vgb = value_of("vgb");
        cv_min = value_of("cv_min");
        cv_slope = value_of("cv_slope");
        cv_channel = value_of("cv_channel");
        v0 = value_of("v0");
        vw = value_of("vw");
        q_knee = value_of("q_knee");
        rs_on = value_of("rs_on");
        rs_off = value_of("rs_off");
        rs_peak = value_of("rs_peak");
        v_peak = value_of("v_peak");
        w_peak = value_of("w_peak");
        c_dispersion = value_of("c_dispersion");
        r_dispersion = value_of("r_dispersion");
        fit_frequency = value_of("fit_frequency");
        l1 = value_of("l1");
        zc1 = complex_parameter("zc1");
        l2 = value_of("l2");
        cdc_a = complex_parameter("cdc_a");
        cdc_b = complex_parameter("cdc_b");
        cdc_c = complex_parameter("cdc_c");
        cdc_d = complex_parameter("cdc_d");
        coil_q = value_of("coil_q");
        q_frequency = value_of("q_frequency");
        frequency = value_of("frequency");
        ripple_h_1mhz = value_of("ripple_h_1mhz");
        ripple_h_10mhz = value_of("ripple_h_10mhz");
        hybrid.s21 = complex_parameter("s21");
        hybrid.s31 = complex_parameter("s31");
        hybrid.s41 = complex_parameter("s41");
        hybrid.s42 = complex_parameter("s42");
        hybrid.s43 = complex_parameter("s43");
        hybrid.s22 = complex_parameter("s22");
        hybrid.s23 = complex_parameter("s23");
        hybrid.s32 = complex_parameter("s32");
        hybrid.s33 = complex_parameter("s33");
        loaded = 1'b1;
    end

    // vctl = G (Vzero + code LSB) + offset
    function automatic real control_voltage(int code_value);
        return gain * (dac_zero + code_value * dac_lsb) + offset;
    endfunction

    // Channel share q / (q_knee + q), q = ln(1 + exp((VGS - V0) / Vw))
    function automatic real channel_share(real v);
        real x, charge;
        x = (vgb - v - v0) / vw;
        charge = x > 30.0 ? x : $ln(1.0 + $exp(x));
        return charge / (q_knee + charge);
    endfunction

    // Cv = (Cmin + slope VGS + Cch share) (1 + kc (f / ffit - 1))
    function automatic real varactor_c(real v);
        return (cv_min + cv_slope * (vgb - v) + cv_channel * channel_share(v))
               * (1.0 + c_dispersion * (frequency / fit_frequency - 1.0));
    endfunction

    // Rv = (Roff + (Ron - Roff) share + Rpeak sech^2((VGS - Vpeak) / Wpeak)) (1 + kr (f / ffit - 1))
    function automatic real varactor_r(real v);
        real share, peak;
        share = channel_share(v);
        peak = rs_peak / ($cosh((vgb - v - v_peak) / w_peak) ** 2);
        return (rs_off + (rs_on - rs_off) * share + peak)
               * (1.0 + r_dispersion * (frequency / fit_frequency - 1.0));
    endfunction

    function automatic complex_number coil(real inductance);
        return cx(2.0 * PI * q_frequency * inductance / coil_q, 2.0 * PI * frequency * inductance);
    endfunction

    function automatic complex_number capacitor(real capacitance);
        return cx(0.0, -1.0 / (2.0 * PI * frequency * capacitance));
    endfunction

    // Z = ZL2 + (ZC1 || (ZL1 + Rv + ZCv)), then Zload = (A Z + B) / (C Z + D) through Cdc
    function automatic complex_number load_impedance(real v);
        complex_number varactor, inner;
        varactor = cadd(cx(varactor_r(v), 0.0), capacitor(varactor_c(v)));
        inner = cadd(coil(l2), parallel(zc1, cadd(coil(l1), varactor)));
        return cdiv(cadd(cmul(cdc_a, inner), cdc_b), cadd(cmul(cdc_c, inner), cdc_d));
    endfunction

    function automatic complex_number shifter_transmission(real v);
        complex_number gamma;
        gamma = reflection(load_impedance(v), Z0);
        return transmission(hybrid, gamma, gamma);
    endfunction

    // Ripple transfer |H(f)| from VDD to the control node, log-log between 1 and 10 MHz
    function automatic real ripple_transfer(real f);
        real position;
        if (f <= 1e6) return ripple_h_1mhz;
        if (f >= 10e6) return ripple_h_10mhz;
        position = $log10(f / 1e6);
        return 10.0 ** ((1.0 - position) * $log10(ripple_h_1mhz) + position * $log10(ripple_h_10mhz));
    endfunction

    // Phase slope in deg/V at the control node
    function automatic real phase_slope(real v);
        real step = 1e-3;
        return wrap_deg(angle_deg(shifter_transmission(v + step))
                        - angle_deg(shifter_transmission(v - step))) / (2.0 * step);
    endfunction

    // Evaluate on every input change
    always @(code or ripple_v or ripple_hz or loaded) begin
        if (loaded) begin
            complex_number t;
            vctl = control_voltage(code);
            t = shifter_transmission(vctl);
            phase_deg = angle_deg(t) + phase_slope(vctl) * ripple_transfer(ripple_hz) * ripple_v;
            loss_db = -20.0 * $log10(magnitude(t));
        end
    end

endmodule
