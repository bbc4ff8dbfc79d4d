// fencephase model sweep

`timescale 1ns/1ps

module fencephase_model_sweep_tb;

    logic [5:0] code = 6'd0;
    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl, phase_deg, loss_db;
    real s11_re, s11_im, s21_re, s21_im, s22_re, s22_im;
    real still;
    real tones [2] = '{1e6, 10e6};
    real edges [2] = '{57e9, 64e9};
    real biases [2] = '{0.98, 1.02};

    fencephase_model model (
        .code(code), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl), .phase_deg(phase_deg), .loss_db(loss_db),
        .s11_re(s11_re), .s11_im(s11_im), .s21_re(s21_re), .s21_im(s21_im), .s22_re(s22_re), .s22_im(s22_im)
    );

    initial begin
        // Print every code at 60 GHz
        #1;
        for (int c = 0; c < 64; c++) begin
            code = c[5:0];
            #1 $display("code %0d vctl %.9f phase %.9f loss %.9f s11 %.9f %.9f s22 %.9f %.9f",
                        c, vctl, phase_deg, loss_db, s11_re, s11_im, s22_re, s22_im);
        end

        // Print the band edges
        foreach (edges[i]) begin
            frequency_hz = edges[i];
            for (int c = 0; c < 64; c++) begin
                code = c[5:0];
                #1 $display("band %.0f code %0d phase %.9f loss %.9f", frequency_hz, c, phase_deg, loss_db);
            end
        end
        frequency_hz = 60e9;

        // Print the gate bias tolerance
        foreach (biases[i]) begin
            vgb = biases[i];
            for (int c = 0; c < 64; c++) begin
                code = c[5:0];
                #1 $display("vgb %.3f code %0d phase %.9f loss %.9f", vgb, c, phase_deg, loss_db);
            end
        end
        vgb = 1.0;

        // Add 50 mV of supply ripple at mid code
        code = 6'd32;
        #1 still = phase_deg;
        foreach (tones[i]) begin
            ripple_hz = tones[i];
            ripple_v = 0.05;
            #1 $display("ripple %.0f phase %.9f", ripple_hz, phase_deg - still);
            ripple_v = 0.0;
            #1;
        end
        $display("done");
        $finish;
    end

endmodule
