// fencephase model asked for a frequency it has no set for

`timescale 1ns/1ps

module model_other_frequency_tb;

    logic [5:0] code = 6'd10;
    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl, phase_deg, loss_db, s11_re, s11_im, s21_re, s21_im, s22_re, s22_im;

    fencephase_model model (
        .code(code), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl), .phase_deg(phase_deg), .loss_db(loss_db),
        .s11_re(s11_re), .s11_im(s11_im), .s21_re(s21_re), .s21_im(s21_im), .s22_re(s22_re), .s22_im(s22_im)
    );

    initial begin
        #1 frequency_hz = 62e9;
        #1 $display("answered %f deg at 62 GHz", phase_deg);
        $finish;
    end

endmodule
