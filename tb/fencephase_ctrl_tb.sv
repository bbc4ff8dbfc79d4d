// fencephase_ctrl and model testbench

`timescale 1ns/1ps

module fencephase_ctrl_tb;

    import fencephase_complex::*;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       load = 1'b0;
    logic       update = 1'b0;
    logic [5:0] code;

    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl, phase_deg, loss_db;
    real s11_re, s11_im, s21_re, s21_im, s22_re, s22_im;

    int failures = 0;

    fencephase_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .CODE_IN(code_in),
        .LOAD(load), .UPDATE(update), .CODE(code)
    );

    fencephase_model model (
        .code(code), .vgb(vgb), .frequency_hz(frequency_hz), .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl(vctl), .phase_deg(phase_deg), .loss_db(loss_db),
        .s11_re(s11_re), .s11_im(s11_im), .s21_re(s21_re), .s21_im(s21_im), .s22_re(s22_re), .s22_im(s22_im)
    );

    always #10 clk = ~clk;

    task automatic expect_code(input logic [5:0] expected, input string step);
        if (code !== expected) begin
            $display("FAIL %s: CODE = %b, expected %0d", step, code, expected);
            failures++;
        end else begin
            $display("ok   %s: CODE = %0d", step, code);
        end
    endtask

    task automatic expect_near(input real value, input real expected, input real tolerance,
                               input string step);
        if (value > expected + tolerance || value < expected - tolerance) begin
            $display("FAIL %s: %f, expected %f within %f", step, value, expected, tolerance);
            failures++;
        end else begin
            $display("ok   %s: %f", step, value);
        end
    endtask

    // Inputs change on the falling edge, half a period from the sampling edge
    task automatic cycle(input logic [5:0] value, input logic do_load, input logic do_update);
        @(negedge clk);
        code_in = value;
        load = do_load;
        update = do_update;
        @(negedge clk);
        load = 1'b0;
        update = 1'b0;
    endtask

    // Sequence checks of the registers
    task automatic check_sequence;
        $display("sequence: reset, load, update");
        #35;
        expect_code(6'd0, "in reset");
        @(negedge clk) rst_n = 1'b1;
        cycle(6'd45, 1'b0, 1'b1);
        expect_code(6'd0, "update after reset gives the reset shadow");

        cycle(6'd21, 1'b1, 1'b0);
        expect_code(6'd0, "load without update leaves CODE");
        cycle(6'd50, 1'b0, 1'b0);
        expect_code(6'd0, "idle cycle leaves CODE");
        cycle(6'd50, 1'b0, 1'b1);
        expect_code(6'd21, "update moves the shadow to CODE");
        cycle(6'd9, 1'b0, 1'b1);
        expect_code(6'd21, "update without load repeats the shadow");

        cycle(6'd63, 1'b1, 1'b1);
        expect_code(6'd21, "load and update together take the old shadow");
        cycle(6'd0, 1'b0, 1'b1);
        expect_code(6'd63, "next update takes the new shadow");

        // assert reset between edges, CODE must clear at once
        cycle(6'd17, 1'b1, 1'b0);
        #3 rst_n = 1'b0;
        #1 expect_code(6'd0, "asynchronous reset clears CODE");
        @(negedge clk) rst_n = 1'b1;
        cycle(6'd30, 1'b0, 1'b1);
        expect_code(6'd0, "reset clears the shadow too");

        cycle(6'd42, 1'b1, 1'b0);
        cycle(6'd42, 1'b0, 1'b1);
        expect_code(6'd42, "load then update after reset");

        // load on one edge and update on the very next
        @(negedge clk);
        code_in = 6'd27;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
        expect_code(6'd27, "update on the edge after the load");
    endtask

    // Reflection phase and hybrid reduction against hand results
    task automatic check_units;
        hybrid_sparameters ideal = new;
        complex_number t;
        real rt2 = $sqrt(2.0);

        $display("units: reflection phase and hybrid reduction");
        expect_near(angle_deg(reflection(cx(19.0, 20.7), 50.0)), 129.6, 0.1,
                    "phase of Gamma at 19 + j20.7 ohm");
        expect_near(angle_deg(reflection(cx(252.0, -87.0), 50.0)), -7.2, 0.1,
                    "phase of Gamma at 252 - j87 ohm");

        // Ideal quadrature hybrid with 0.1 leaked to port 4 and Gamma = 0.5 on both loads
        // gives T = 0.1 + j0.5.
        ideal.s11 = cx(0.0, 0.0);
        ideal.s21 = cx(0.0, -1.0 / rt2);
        ideal.s31 = cx(-1.0 / rt2, 0.0);
        ideal.s41 = cx(0.1, 0.0);
        ideal.s42 = cx(-1.0 / rt2, 0.0);
        ideal.s43 = cx(0.0, -1.0 / rt2);
        ideal.s22 = cx(0.0, 0.0);
        ideal.s32 = cx(0.0, 0.0);
        ideal.s33 = cx(0.0, 0.0);
        ideal.s44 = cx(0.0, 0.0);
        t = transmission(ideal, cx(0.5, 0.0), cx(0.5, 0.0));
        expect_near(t.re, 0.1, 1e-9, "ideal hybrid, real part of T");
        expect_near(t.im, 0.5, 1e-9, "ideal hybrid, imaginary part of T");

        // Equal loads cancel at IN, unequal ones reflect (S21^2 gamma_a + S31^2 gamma_b)
        t = reduced(ideal, cx(0.5, 0.0), cx(0.5, 0.0), 1, 1);
        expect_near(magnitude(t), 0.0, 1e-9, "ideal hybrid, S11 with equal loads");
        t = reduced(ideal, cx(0.5, 0.0), cx(-0.5, 0.0), 1, 1);
        expect_near(t.re, -0.5, 1e-9, "ideal hybrid, S11 with opposite loads");

        // Port matches of 0.2 and Gamma = 1 on both loads: each path
        // reflects 1/(1 - 0.2), so T = j/0.8.
        ideal.s41 = cx(0.0, 0.0);
        ideal.s22 = cx(0.2, 0.0);
        ideal.s33 = cx(0.2, 0.0);
        t = transmission(ideal, cx(1.0, 0.0), cx(1.0, 0.0));
        expect_near(t.re, 0.0, 1e-9, "matched-port reduction, real part of T");
        expect_near(t.im, 1.25, 1e-9, "matched-port reduction, imaginary part of T");
    endtask

    // Sweep all 64 codes through the controller into the model
    task automatic check_sweep;
        real phase [0:63];
        real relative, previous_step, span, loss_min, loss_max;
        int reversals = 0;

        $display("sweep: 64 codes through LOAD and UPDATE");
        for (int c = 0; c < 64; c++) begin
            cycle(c[5:0], 1'b1, 1'b0);
            cycle(6'd0, 1'b0, 1'b1);
            #1;
            if (code !== c[5:0]) begin
                $display("FAIL sweep: CODE = %b, expected %0d", code, c);
                failures++;
            end
            phase[c] = phase_deg;
            if (c == 0 || loss_db < loss_min) loss_min = loss_db;
            if (c == 0 || loss_db > loss_max) loss_max = loss_db;
        end

        // unwrap against code 0, then look for reversals
        relative = 0.0;
        previous_step = 0.0;
        for (int c = 1; c < 64; c++) begin
            real step;
            step = wrap_deg(phase[c] - phase[c - 1]);
            if (c > 1 && step * previous_step < 0.0) reversals++;
            if (step != 0.0) previous_step = step;
            relative += step;
        end
        span = relative < 0.0 ? -relative : relative;
        $display("model span = %f deg, loss %f to %f dB, reversals %0d", span, loss_min, loss_max, reversals);
        if (reversals != 0) begin
            $display("FAIL sweep: phase is not monotonic");
            failures++;
        end
        if (span < 45.0 || span > 300.0) begin
            $display("FAIL sweep: span %f deg outside 45 to 300 deg", span);
            failures++;
        end
        if (loss_min < 0.0 || loss_max > 20.0) begin
            $display("FAIL sweep: loss %f to %f dB outside 0 to 20 dB", loss_min, loss_max);
            failures++;
        end
    endtask

    // Ripple adds a phase that changes sign with the ripple
    task automatic check_ripple;
        real still, up, down;

        $display("ripple: 50 mV at 1 MHz, code 32");
        cycle(6'd32, 1'b1, 1'b0);
        cycle(6'd0, 1'b0, 1'b1);
        #1 still = phase_deg;
        ripple_v = 0.05;
        #1 up = phase_deg - still;
        ripple_v = -0.05;
        #1 down = phase_deg - still;
        ripple_v = 0.0;
        $display("ripple phase = %f deg", up);
        if (up == 0.0 || up + down > 1e-6 || up + down < -1e-6) begin
            $display("FAIL ripple: %f and %f deg are not equal and opposite", up, down);
            failures++;
        end
        ripple_hz = 10e6;
        ripple_v = 0.05;
        #1;
        if ((phase_deg - still) * (phase_deg - still) >= up * up) begin
            $display("FAIL ripple: 10 MHz gives no less phase than 1 MHz");
            failures++;
        end
        ripple_v = 0.0;
    endtask

    initial begin
        check_sequence();
        check_units();
        check_sweep();
        check_ripple();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
