// fencephase model sweep

`timescale 1ns/1ps

module fencephase_model_sweep_tb;

    logic [5:0] code = 6'd0;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl, phase_deg, loss_db;
    real still;
    real tones [2] = '{1e6, 10e6};

    fencephase_model model (
        .code(code), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl), .phase_deg(phase_deg), .loss_db(loss_db)
    );

    initial begin
        // Print every code
        #1;
        for (int c = 0; c < 64; c++) begin
            code = c[5:0];
            #1 $display("code %0d vctl %.9f phase %.9f loss %.9f", c, vctl, phase_deg, loss_db);
        end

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
