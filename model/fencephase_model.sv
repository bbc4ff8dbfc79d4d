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

    // Reciprocal four-port hybrid, ports 1 IN, 2 THRU, 3 CPL, 4 ISO
    class hybrid_sparameters;
        complex_number s11, s21, s31, s41, s22, s32, s42, s33, s43, s44;

        function complex_number entry(int row, int column);
            case (row > column ? 10 * row + column : 10 * column + row)
                11: return s11;
                21: return s21;
                31: return s31;
                41: return s41;
                22: return s22;
                32: return s32;
                42: return s42;
                33: return s33;
                43: return s43;
                default: return s44;
            endcase
        endfunction
    endclass

    // S[out][in] + [S_out2 S_out3] Gamma (I - S_LL Gamma)^-1 [S_2in S_3in]^T
    // with Gamma = diag(gamma_a, gamma_b) on ports 2 and 3.
    function automatic complex_number reduced(hybrid_sparameters s, complex_number gamma_a,
                                              complex_number gamma_b, int out, int into);
        complex_number m11, m12, m21, m22, det, u2, u3;

        // form M = I - S_LL Gamma
        m11 = csub(cx(1.0, 0.0), cmul(s.s22, gamma_a));
        m12 = csub(cx(0.0, 0.0), cmul(s.s32, gamma_b));
        m21 = csub(cx(0.0, 0.0), cmul(s.s32, gamma_a));
        m22 = csub(cx(1.0, 0.0), cmul(s.s33, gamma_b));
        det = csub(cmul(m11, m22), cmul(m12, m21));

        // solve M u = [S_2in S_3in]^T
        u2 = cdiv(csub(cmul(m22, s.entry(2, into)), cmul(m12, s.entry(3, into))), det);
        u3 = cdiv(csub(cmul(m11, s.entry(3, into)), cmul(m21, s.entry(2, into))), det);

        return cadd(s.entry(out, into), cadd(cmul(cmul(s.entry(out, 2), gamma_a), u2),
                                             cmul(cmul(s.entry(out, 3), gamma_b), u3)));
    endfunction

    // Transmission from IN to ISO
    function automatic complex_number transmission(hybrid_sparameters s, complex_number gamma_a,
                                                   complex_number gamma_b);
        return reduced(s, gamma_a, gamma_b, 4, 1);
    endfunction

    // Reciprocal two-port as S11, S21 and S22
    class two_port;
        complex_number s11, s21, s22;
    endclass

    function automatic two_port make_two_port(complex_number s11, complex_number s21, complex_number s22);
        two_port t = new;
        t.s11 = s11;
        t.s21 = s21;
        t.s22 = s22;
        return t;
    endfunction

    // Cascade first then second, each reciprocal
    function automatic two_port cascade(two_port first, two_port second);
        complex_number loop;
        loop = csub(cx(1.0, 0.0), cmul(first.s22, second.s11));
        return make_two_port(
            cadd(first.s11, cdiv(cmul(cmul(first.s21, first.s21), second.s11), loop)),
            cdiv(cmul(first.s21, second.s21), loop),
            cadd(second.s22, cdiv(cmul(cmul(second.s21, second.s21), first.s22), loop)));
    endfunction

    // Frequencies of the parameter sets
    localparam int SET_COUNT = 4;

    function automatic real set_frequency(int index);
        case (index)
            0: return 57e9;
            1: return 60e9;
            2: return 60.5e9;
            default: return 64e9;
        endcase
    endfunction

    // Set index of a frequency, or -1
    function automatic int set_index(real frequency);
        for (int i = 0; i < SET_COUNT; i++)
            if (frequency > set_frequency(i) - 1e6 && frequency < set_frequency(i) + 1e6)
                return i;
        return -1;
    endfunction

    // Split a parameter line into a name, a number and at most a comment
    task automatic name_and_value(input string line, output string name, output real value, output bit ok);
        string rest = "#";
        name = "";
        value = 0.0;
        // Append a comment mark, because Verilator's $sscanf gives -1 when the line ends
        // before the format does.
        ok = $sscanf({line, " #"}, "%s %f %s", name, value, rest) == 3 && rest.substr(0, 0) == "#";
    endtask

    // Open a parameter file, named by its default or by the instance's plusarg
    task automatic open_parameters(input string default_file, input string plusarg,
                                   output string file_name, output int fd);
        string plusarg_format;
        file_name = default_file;
        plusarg_format = {plusarg, "=%s"};
        void'($value$plusargs(plusarg_format, file_name));
        fd = $fopen(file_name, "r");
    endtask

    // Read on to the next line that holds more than a comment
    task automatic next_entry(input int fd, output string line, output string keyword, output bit found);
        found = 1'b0;
        while (!found && !$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            keyword = "";
            found = $sscanf(line, "%s", keyword) == 1 && keyword.substr(0, 0) != "#";
        end
    endtask

endpackage

module fencephase_model #(
    parameter PARAM_FILE = "model/typical.params",
    parameter PLUSARG = "fencephase_params"
) (
    input  logic [5:0] code,
    input  real        vgb,
    input  real        frequency_hz,
    input  real        ripple_v,
    input  real        ripple_hz,
    output real        vctl,
    output real        phase_deg,
    output real        loss_db,
    output real        s11_re,
    output real        s11_im,
    output real        s21_re,
    output real        s21_im,
    output real        s22_re,
    output real        s22_im
);

    import fencephase_complex::*;

    localparam real PI = 3.14159265358979;
    localparam real Z0 = 50.0;
    localparam int CODES = 64;
    localparam int GLOBAL_COUNT = 30;
    localparam int SET_NAME_COUNT = 30;

    // Names of the file's first part, in the order that benches/model_bench.py writes
    string global_names [0:GLOBAL_COUNT-1] = '{
        "vrefh", "vrefl", "reference_ohm", "string_ohm", "strings", "dac_units", "gain", "offset",
        "vgb_fit", "body",
        "cv_min", "cv_slope", "cv_channel", "v0", "vw", "q_knee",
        "rs_on", "rs_off", "rs_peak", "v_peak", "w_peak",
        "c_dispersion", "r_dispersion", "fit_frequency",
        "l1", "l2", "coil_q", "q_frequency",
        "ripple_h_1mhz", "ripple_h_10mhz"};

    // Names of each frequency set
    string set_names [0:SET_NAME_COUNT-1] = '{
        "zc1_re", "zc1_im",
        "cdc_a_re", "cdc_a_im", "cdc_b_re", "cdc_b_im",
        "cdc_c_re", "cdc_c_im", "cdc_d_re", "cdc_d_im",
        "s11_re", "s11_im", "s21_re", "s21_im", "s31_re", "s31_im", "s41_re", "s41_im",
        "s22_re", "s22_im", "s32_re", "s32_im", "s42_re", "s42_im",
        "s33_re", "s33_im", "s43_re", "s43_im", "s44_re", "s44_im"};

    real globals [0:GLOBAL_COUNT-1];
    bit  global_seen [0:GLOBAL_COUNT-1];
    real set_values [0:SET_COUNT-1][0:SET_NAME_COUNT-1];
    bit  set_seen [0:SET_COUNT-1][0:SET_NAME_COUNT-1];
    bit  set_present [0:SET_COUNT-1];
    int  tap_units [0:CODES-1];
    bit  tap_seen [0:CODES-1];

    real vrefh, vrefl, reference_ohm, string_ohm, strings, dac_units, gain, offset;
    real vgb_fit, body;
    real cv_min, cv_slope, cv_channel, v0, vw, q_knee;
    real rs_on, rs_off, rs_peak, v_peak, w_peak;
    real c_dispersion, r_dispersion, fit_frequency;
    real l1, l2, coil_q, q_frequency;
    real ripple_h_1mhz, ripple_h_10mhz;
    complex_number zc1 [0:SET_COUNT-1];
    complex_number cdc_a [0:SET_COUNT-1];
    complex_number cdc_b [0:SET_COUNT-1];
    complex_number cdc_c [0:SET_COUNT-1];
    complex_number cdc_d [0:SET_COUNT-1];
    hybrid_sparameters hybrid [0:SET_COUNT-1];
    string file_name;
    bit  loaded = 1'b0;

    function automatic int slot_of(string name, bit in_set);
        if (in_set) begin
            for (int i = 0; i < SET_NAME_COUNT; i++)
                if (set_names[i] == name) return i;
        end else begin
            for (int i = 0; i < GLOBAL_COUNT; i++)
                if (global_names[i] == name) return i;
        end
        return -1;
    endfunction

    function automatic real global_value(string name);
        return globals[slot_of(name, 1'b0)];
    endfunction

    function automatic complex_number set_complex(int set, string name);
        return cx(set_values[set][slot_of({name, "_re"}, 1'b1)], set_values[set][slot_of({name, "_im"}, 1'b1)]);
    endfunction

    // Read the parameter file
    // The plusarg is named per instance, so that two instances never read one file unasked.
    initial begin : read_parameters
        string line, name, keyword;
        int fd, slot, set, missing, tap_code, tap_value;
        real value;
        bit ok, found;
        hybrid_sparameters four_port;

        open_parameters(PARAM_FILE, PLUSARG, file_name, fd);
        if (fd == 0)
            $fatal(1, "fencephase_model %m: cannot open %s", file_name);

        set = -1;
        forever begin
            next_entry(fd, line, keyword, found);
            if (!found)
                break;

            // start a frequency set
            if (keyword == "set") begin
                name_and_value(line, name, value, ok);
                if (!ok)
                    $fatal(1, "fencephase_model %m: garbled line in %s: %s", file_name, line);
                set = set_index(value);
                if (set < 0)
                    $fatal(1, "fencephase_model %m: %s holds a set for %g Hz, which the model does not serve",
                           file_name, value);
                if (set_present[set])
                    $fatal(1, "fencephase_model %m: %s holds the set for %g Hz twice", file_name, value);
                set_present[set] = 1'b1;
                continue;
            end

            // take a tap of the DAC table
            if (keyword == "tap") begin
                if ($sscanf(line, "%s %d %d", keyword, tap_code, tap_value) != 3
                        || tap_code < 0 || tap_code >= CODES || tap_seen[tap_code])
                    $fatal(1, "fencephase_model %m: garbled or repeated tap in %s: %s", file_name, line);
                tap_units[tap_code] = tap_value;
                tap_seen[tap_code] = 1'b1;
                continue;
            end

            // take a name and its value
            name_and_value(line, name, value, ok);
            if (!ok)
                $fatal(1, "fencephase_model %m: garbled line in %s: %s", file_name, line);
            slot = slot_of(name, set >= 0);
            if (slot < 0)
                $fatal(1, "fencephase_model %m: unknown parameter %s in %s", name, file_name);
            if (set >= 0) begin
                if (set_seen[set][slot])
                    $fatal(1, "fencephase_model %m: %s given twice in a set of %s", name, file_name);
                set_values[set][slot] = value;
                set_seen[set][slot] = 1'b1;
            end else begin
                if (global_seen[slot])
                    $fatal(1, "fencephase_model %m: %s given twice in %s", name, file_name);
                globals[slot] = value;
                global_seen[slot] = 1'b1;
            end
        end
        $fclose(fd);

        // check that nothing is missing
        missing = 0;
        for (int i = 0; i < GLOBAL_COUNT; i++)
            if (!global_seen[i]) begin
                $display("fencephase_model %m: %s missing from %s", global_names[i], file_name);
                missing++;
            end
        for (int s = 0; s < SET_COUNT; s++) begin
            if (!set_present[s]) begin
                $display("fencephase_model %m: no set for %g Hz in %s", set_frequency(s), file_name);
                missing++;
            end else
                for (int i = 0; i < SET_NAME_COUNT; i++)
                    if (!set_seen[s][i]) begin
                        $display("fencephase_model %m: %s missing from the %g Hz set of %s",
                                 set_names[i], set_frequency(s), file_name);
                        missing++;
                    end
        end
        for (int c = 0; c < CODES; c++)
            if (!tap_seen[c]) begin
                $display("fencephase_model %m: tap %0d missing from %s", c, file_name);
                missing++;
            end
        if (missing != 0)
            $fatal(1, "fencephase_model %m: %0d parameters missing", missing);

        vrefh = global_value("vrefh");
        vrefl = global_value("vrefl");
        reference_ohm = global_value("reference_ohm");
        string_ohm = global_value("string_ohm");
        strings = global_value("strings");
        dac_units = global_value("dac_units");
        gain = global_value("gain");
        offset = global_value("offset");
        vgb_fit = global_value("vgb_fit");
        body = global_value("body");
        cv_min = global_value("cv_min");
        cv_slope = global_value("cv_slope");
        cv_channel = global_value("cv_channel");
        v0 = global_value("v0");
        vw = global_value("vw");
        q_knee = global_value("q_knee");
        rs_on = global_value("rs_on");
        rs_off = global_value("rs_off");
        rs_peak = global_value("rs_peak");
        v_peak = global_value("v_peak");
        w_peak = global_value("w_peak");
        c_dispersion = global_value("c_dispersion");
        r_dispersion = global_value("r_dispersion");
        fit_frequency = global_value("fit_frequency");
        l1 = global_value("l1");
        l2 = global_value("l2");
        coil_q = global_value("coil_q");
        q_frequency = global_value("q_frequency");
        ripple_h_1mhz = global_value("ripple_h_1mhz");
        ripple_h_10mhz = global_value("ripple_h_10mhz");
        for (int s = 0; s < SET_COUNT; s++) begin
            zc1[s] = set_complex(s, "zc1");
            cdc_a[s] = set_complex(s, "cdc_a");
            cdc_b[s] = set_complex(s, "cdc_b");
            cdc_c[s] = set_complex(s, "cdc_c");
            cdc_d[s] = set_complex(s, "cdc_d");
            four_port = new;
            four_port.s11 = set_complex(s, "s11");
            four_port.s21 = set_complex(s, "s21");
            four_port.s31 = set_complex(s, "s31");
            four_port.s41 = set_complex(s, "s41");
            four_port.s22 = set_complex(s, "s22");
            four_port.s32 = set_complex(s, "s32");
            four_port.s42 = set_complex(s, "s42");
            four_port.s33 = set_complex(s, "s33");
            four_port.s43 = set_complex(s, "s43");
            four_port.s44 = set_complex(s, "s44");
            hybrid[s] = four_port;
        end
        $display("fencephase_model %m: loaded %s", file_name);
        loaded = 1'b1;
    end

    // vctl = G (Vbottom + (Vtop - Vbottom) taps / units) + offset
    // Every string on the references draws its current through their source resistance.
    function automatic real control_voltage(int code_value);
        real current, top, bottom;
        current = (vrefh - vrefl) / (string_ohm / strings + 2.0 * reference_ohm);
        top = vrefh - current * reference_ohm;
        bottom = vrefl + current * reference_ohm;
        return gain * (bottom + (top - bottom) * tap_units[code_value] / dac_units) + offset;
    endfunction

    // VGS with the C-V curve moved by body times the change of VGB
    function automatic real gate_drive(real v);
        return vgb_fit + body * (vgb - vgb_fit) - v;
    endfunction

    // Channel share q / (q_knee + q), q = ln(1 + exp((VGS - V0) / Vw))
    function automatic real channel_share(real v);
        real x, charge;
        x = (gate_drive(v) - v0) / vw;
        charge = x > 30.0 ? x : $ln(1.0 + $exp(x));
        return charge / (q_knee + charge);
    endfunction

    // Cv = (Cmin + slope VGS + Cch share) (1 + kc (f / ffit - 1))
    function automatic real varactor_c(real v);
        return (cv_min + cv_slope * gate_drive(v) + cv_channel * channel_share(v))
               * (1.0 + c_dispersion * (frequency_hz / fit_frequency - 1.0));
    endfunction

    // Rv = (Roff + (Ron - Roff) share + Rpeak sech^2((VGS - Vpeak) / Wpeak)) (1 + kr (f / ffit - 1))
    function automatic real varactor_r(real v);
        real share, peak;
        share = channel_share(v);
        peak = rs_peak / ($cosh((gate_drive(v) - v_peak) / w_peak) ** 2);
        return (rs_off + (rs_on - rs_off) * share + peak)
               * (1.0 + r_dispersion * (frequency_hz / fit_frequency - 1.0));
    endfunction

    function automatic complex_number coil(real inductance);
        return cx(2.0 * PI * q_frequency * inductance / coil_q, 2.0 * PI * frequency_hz * inductance);
    endfunction

    function automatic complex_number capacitor(real capacitance);
        return cx(0.0, -1.0 / (2.0 * PI * frequency_hz * capacitance));
    endfunction

    // Z = ZL2 + (ZC1 || (ZL1 + Rv + ZCv)), then Zload = (A Z + B) / (C Z + D) through Cdc
    function automatic complex_number load_impedance(int set, real v);
        complex_number varactor, inner;
        varactor = cadd(cx(varactor_r(v), 0.0), capacitor(varactor_c(v)));
        inner = cadd(coil(l2), parallel(zc1[set], cadd(coil(l1), varactor)));
        return cdiv(cadd(cmul(cdc_a[set], inner), cdc_b[set]), cadd(cmul(cdc_c[set], inner), cdc_d[set]));
    endfunction

    // Stage S11, S21 and S22, IN to ISO
    function automatic two_port stage(int set, real v);
        complex_number gamma;
        gamma = reflection(load_impedance(set, v), Z0);
        return make_two_port(reduced(hybrid[set], gamma, gamma, 1, 1),
                             reduced(hybrid[set], gamma, gamma, 4, 1),
                             reduced(hybrid[set], gamma, gamma, 4, 4));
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
    function automatic real phase_slope(int set, real v);
        real step = 1e-3;
        two_port up, down;
        up = stage(set, v + step);
        down = stage(set, v - step);
        return wrap_deg(angle_deg(up.s21) - angle_deg(down.s21)) / (2.0 * step);
    endfunction

    // Evaluate on every input change
    always @(code or vgb or frequency_hz or ripple_v or ripple_hz or loaded) begin
        if (loaded) begin
            two_port t;
            complex_number reflected_in, through, reflected_out;
            int set;
            set = set_index(frequency_hz);
            if (set < 0)
                $fatal(1, "fencephase_model %m: %s has no set for %g Hz", file_name, frequency_hz);
            vctl = control_voltage(int'(code));
            t = stage(set, vctl);
            reflected_in = t.s11;
            through = t.s21;
            reflected_out = t.s22;
            s11_re = reflected_in.re;
            s11_im = reflected_in.im;
            s21_re = through.re;
            s21_im = through.im;
            s22_re = reflected_out.re;
            s22_im = reflected_out.im;
            phase_deg = angle_deg(through) + phase_slope(set, vctl) * ripple_transfer(ripple_hz) * ripple_v;
            loss_db = -20.0 * $log10(magnitude(through));
        end
    end

endmodule

// fencephase2: two stages and the interstage wire
module fencephase2_model #(
    parameter PARAM_FILE_A = "model/typical_stage_a.params",
    parameter PARAM_FILE_B = "model/typical_stage_b.params",
    parameter WIRE_FILE = "model/typical_interstage.params",
    parameter PLUSARG_A = "fencephase2_params_a",
    parameter PLUSARG_B = "fencephase2_params_b",
    parameter PLUSARG_WIRE = "fencephase2_wire"
) (
    input  logic [5:0] code_a,
    input  logic [5:0] code_b,
    input  real        vgb,
    input  real        frequency_hz,
    input  real        ripple_v,
    input  real        ripple_hz,
    output real        vctl_a,
    output real        vctl_b,
    output real        phase_deg,
    output real        loss_db,
    output real        s11_re,
    output real        s11_im,
    output real        s21_re,
    output real        s21_im,
    output real        s22_re,
    output real        s22_im
);

    import fencephase_complex::*;

    localparam int WIRE_NAME_COUNT = 6;

    real phase_a, loss_a, a11_re, a11_im, a21_re, a21_im, a22_re, a22_im;
    real phase_b, loss_b, b11_re, b11_im, b21_re, b21_im, b22_re, b22_im;

    // stages, each on its own file and plusarg
    fencephase_model #(.PARAM_FILE(PARAM_FILE_A), .PLUSARG(PLUSARG_A)) stage_a (
        .code(code_a), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl_a), .phase_deg(phase_a), .loss_db(loss_a),
        .s11_re(a11_re), .s11_im(a11_im), .s21_re(a21_re), .s21_im(a21_im), .s22_re(a22_re), .s22_im(a22_im));

    fencephase_model #(.PARAM_FILE(PARAM_FILE_B), .PLUSARG(PLUSARG_B)) stage_b (
        .code(code_b), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl_b), .phase_deg(phase_b), .loss_db(loss_b),
        .s11_re(b11_re), .s11_im(b11_im), .s21_re(b21_re), .s21_im(b21_im), .s22_re(b22_re), .s22_im(b22_im));

    string wire_names [0:WIRE_NAME_COUNT-1] = '{"s11_re", "s11_im", "s21_re", "s21_im", "s22_re", "s22_im"};
    real wire_values [0:SET_COUNT-1][0:WIRE_NAME_COUNT-1];
    bit  wire_seen [0:SET_COUNT-1][0:WIRE_NAME_COUNT-1];
    bit  wire_present [0:SET_COUNT-1];
    string wire_file;
    bit  wire_loaded = 1'b0;

    // Read the interstage two-port
    initial begin : read_wire
        string line, name, keyword;
        int fd, slot, set, missing;
        real value;
        bit ok, found;

        open_parameters(WIRE_FILE, PLUSARG_WIRE, wire_file, fd);
        if (fd == 0)
            $fatal(1, "fencephase2_model %m: cannot open %s", wire_file);

        set = -1;
        forever begin
            next_entry(fd, line, keyword, found);
            if (!found)
                break;
            name_and_value(line, name, value, ok);
            if (!ok)
                $fatal(1, "fencephase2_model %m: garbled line in %s: %s", wire_file, line);
            if (name == "set") begin
                set = set_index(value);
                if (set < 0 || wire_present[set])
                    $fatal(1, "fencephase2_model %m: unknown or repeated set %g Hz in %s", value, wire_file);
                wire_present[set] = 1'b1;
                continue;
            end
            slot = -1;
            for (int i = 0; i < WIRE_NAME_COUNT; i++)
                if (wire_names[i] == name) slot = i;
            if (set < 0 || slot < 0 || wire_seen[set][slot])
                $fatal(1, "fencephase2_model %m: unknown, misplaced or repeated %s in %s", name, wire_file);
            wire_values[set][slot] = value;
            wire_seen[set][slot] = 1'b1;
        end
        $fclose(fd);
        missing = 0;
        for (int s = 0; s < SET_COUNT; s++)
            for (int i = 0; i < WIRE_NAME_COUNT; i++)
                if (!wire_seen[s][i]) begin
                    $display("fencephase2_model %m: %s missing from the %g Hz set of %s",
                             wire_names[i], set_frequency(s), wire_file);
                    missing++;
                end
        if (missing != 0)
            $fatal(1, "fencephase2_model %m: %0d parameters missing", missing);
        $display("fencephase2_model %m: loaded %s", wire_file);
        wire_loaded = 1'b1;
    end

    function automatic two_port interstage(int set);
        return make_two_port(cx(wire_values[set][0], wire_values[set][1]),
                             cx(wire_values[set][2], wire_values[set][3]),
                             cx(wire_values[set][4], wire_values[set][5]));
    endfunction

    // Cascade stage A, the wire and stage B whenever a stage moves
    always @(phase_a or phase_b or a11_re or a21_re or a22_re or b11_re or b21_re or b22_re
             or frequency_hz or wire_loaded) begin
        if (wire_loaded && stage_a.loaded && stage_b.loaded) begin
            two_port first, second, total;
            complex_number reflected_in, through, reflected_out;
            int set;
            set = set_index(frequency_hz);
            if (set < 0)
                $fatal(1, "fencephase2_model %m: %s has no set for %g Hz", wire_file, frequency_hz);
            first = make_two_port(cx(a11_re, a11_im), cx(a21_re, a21_im), cx(a22_re, a22_im));
            second = make_two_port(cx(b11_re, b11_im), cx(b21_re, b21_im), cx(b22_re, b22_im));
            total = cascade(cascade(first, interstage(set)), second);
            reflected_in = total.s11;
            through = total.s21;
            reflected_out = total.s22;
            s11_re = reflected_in.re;
            s11_im = reflected_in.im;
            s21_re = through.re;
            s21_im = through.im;
            s22_re = reflected_out.re;
            s22_im = reflected_out.im;

            // add each stage's ripple term to the cascade's phase
            phase_deg = angle_deg(through)
                        + wrap_deg(phase_a - $atan2(a21_im, a21_re) * 180.0 / 3.14159265358979)
                        + wrap_deg(phase_b - $atan2(b21_im, b21_re) * 180.0 / 3.14159265358979);
            loss_db = -20.0 * $log10(magnitude(through));
        end
    end

endmodule
