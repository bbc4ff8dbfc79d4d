// fencephase2 model sweep

`timescale 1ns/1ps

module fencephase2_model_sweep_tb;

    logic [5:0] code_a = 6'd0;
    logic [5:0] code_b = 6'd0;
    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl_a, vctl_b, phase_deg, loss_db;
    real s11_re, s11_im, s21_re, s21_im, s22_re, s22_im;
    real biases [3] = '{1.0, 0.98, 1.02};

    fencephase2_model model (
        .code_a(code_a), .code_b(code_b), .vgb(vgb), .frequency_hz(frequency_hz),
        .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl_a(vctl_a), .vctl_b(vctl_b), .phase_deg(phase_deg), .loss_db(loss_db),
        .s11_re(s11_re), .s11_im(s11_im), .s21_re(s21_re), .s21_im(s21_im), .s22_re(s22_re), .s22_im(s22_im)
    );

    initial begin
        // Print each stage alone at every code
        #1;
        for (int c = 0; c < 64; c++) begin
            code_a = c[5:0];
            code_b = c[5:0];
            #1 $display("stages %0d a %.9f %.9f %.9f %.9f %.9f %.9f b %.9f %.9f %.9f %.9f %.9f %.9f", c,
                        model.a11_re, model.a11_im, model.a21_re, model.a21_im, model.a22_re, model.a22_im,
                        model.b11_re, model.b11_im, model.b21_re, model.b21_im, model.b22_re, model.b22_im);
        end

        // Print every state of the sequential map at each gate bias
        foreach (biases[i]) begin
            vgb = biases[i];
            for (int word = 0; word < 127; word++) begin
                code_a = word < 63 ? word[5:0] : 6'd63;
                code_b = word < 63 ? 6'd0 : 6'(word - 63);
                #1 $display("state %0d vgb %.3f vctl %.9f %.9f phase %.9f loss %.9f",
                            word, vgb, vctl_a, vctl_b, phase_deg, loss_db);
            end
        end
        $display("done");
        $finish;
    end

endmodule
