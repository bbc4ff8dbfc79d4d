// fencephase model parameter files

`timescale 1ns/1ps

module fencephase_model_files_tb;

    localparam OWN_FILE = "model/typical_stage_b.params";

    logic [5:0] code = 6'd40;
    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl [3];
    real phase [3];
    real loss [3];
    real unused [3][6];
    real pair_vctl_a, pair_vctl_b, pair_phase, pair_loss;
    real pair_terms [6];
    string plusarg_file;
    int failures = 0;

    // one instance on the default file, one on its own file and plusarg
    fencephase_model first (
        .code(code), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl[0]), .phase_deg(phase[0]), .loss_db(loss[0]),
        .s11_re(unused[0][0]), .s11_im(unused[0][1]), .s21_re(unused[0][2]), .s21_im(unused[0][3]),
        .s22_re(unused[0][4]), .s22_im(unused[0][5]));

    fencephase_model #(.PARAM_FILE(OWN_FILE), .PLUSARG("fencephase_params_second")) second (
        .code(code), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl[1]), .phase_deg(phase[1]), .loss_db(loss[1]),
        .s11_re(unused[1][0]), .s11_im(unused[1][1]), .s21_re(unused[1][2]), .s21_im(unused[1][3]),
        .s22_re(unused[1][4]), .s22_im(unused[1][5]));

    // fencephase2 with its default files
    fencephase2_model pair (
        .code_a(code), .code_b(code), .vgb(vgb), .frequency_hz(frequency_hz),
        .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl_a(pair_vctl_a), .vctl_b(pair_vctl_b), .phase_deg(pair_phase), .loss_db(pair_loss),
        .s11_re(pair_terms[0]), .s11_im(pair_terms[1]), .s21_re(pair_terms[2]), .s21_im(pair_terms[3]),
        .s22_re(pair_terms[4]), .s22_im(pair_terms[5]));

    task automatic expect_file(input string who, input string loaded, input string expected);
        if (loaded != expected) begin
            $display("FAIL %s loaded %s, expected %s", who, loaded, expected);
            failures++;
        end else begin
            $display("ok   %s loaded %s", who, loaded);
        end
    endtask

    initial begin
        if (!$value$plusargs("fencephase_params=%s", plusarg_file)) begin
            $display("FAIL the bench needs +fencephase_params=FILE");
            failures++;
        end
        #1;

        // Check that the plusarg reaches only the instance it names
        expect_file("first", first.file_name, plusarg_file);
        expect_file("second", second.file_name, OWN_FILE);
        expect_file("pair.stage_a", pair.stage_a.file_name, "model/typical_stage_a.params");
        expect_file("pair.stage_b", pair.stage_b.file_name, "model/typical_stage_b.params");

        // Check that the files give their own loads
        if (phase[0] == phase[1]) begin
            $display("FAIL first and second give one phase, %f deg, from two files", phase[0]);
            failures++;
        end
        if (phase[1] != pair.phase_b) begin
            $display("FAIL second and pair.stage_b read one file but give %f and %f deg", phase[1], pair.phase_b);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
