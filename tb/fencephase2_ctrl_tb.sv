// fencephase2_ctrl testbench

`timescale 1ns/1ps

module fencephase2_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] phase_in = 7'd0;
    logic       load = 1'b0;
    logic       update = 1'b0;
    wire  [5:0] code_a;
    wire  [5:0] code_b;

    int failures = 0;

    // Times and counts of code changes
    realtime changed_a = 0.0;
    realtime changed_b = 0.0;
    int      changes_a = 0;
    int      changes_b = 0;

    fencephase2_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .PHASE_IN(phase_in),
        .LOAD(load), .UPDATE(update), .CODEA(code_a), .CODEB(code_b)
    );

    // two-stage model on the controller's codes
    real vgb = 1.0;
    real frequency_hz = 60e9;
    real ripple_v = 0.0;
    real ripple_hz = 1e6;
    real vctl_a, vctl_b, phase_deg, loss_db;
    real s11_re, s11_im, s21_re, s21_im, s22_re, s22_im;

    fencephase2_model model (
        .code_a(code_a), .code_b(code_b), .vgb(vgb), .frequency_hz(frequency_hz),
        .ripple_v(ripple_v), .ripple_hz(ripple_hz),
        .vctl_a(vctl_a), .vctl_b(vctl_b), .phase_deg(phase_deg), .loss_db(loss_db),
        .s11_re(s11_re), .s11_im(s11_im), .s21_re(s21_re), .s21_im(s21_im), .s22_re(s22_re), .s22_im(s22_im)
    );

    always #10 clk = ~clk;

    always @(code_a) begin
        changed_a = $realtime;
        changes_a++;
    end

    always @(code_b) begin
        changed_b = $realtime;
        changes_b++;
    end

    // Expected codes for phase word P
    // Walk P unit steps up from codes 0 and 0, stage A first, with both stages stopping at 63.
    // This reaches the codes without the RTL's subtraction and its hold at 126.
    task automatic expected_codes(input int word, output int a, output int b);
        a = 0;
        b = 0;
        for (int step = 0; step < word; step++)
            if (a < 63)
                a++;
            else if (b < 63)
                b++;
    endtask

    task automatic report(input bit pass, input string step, input string detail);
        if (pass) begin
            $display("ok   %s: %s", step, detail);
        end else begin
            $display("FAIL %s: %s", step, detail);
            failures++;
        end
    endtask

    task automatic expect_codes(input int a, input int b, input string step);
        report(code_a === 6'(a) && code_b === 6'(b), step,
               $sformatf("CODEA = %0d, CODEB = %0d, expected %0d and %0d", code_a, code_b, a, b));
    endtask

    task automatic expect_word(input int word, input string step);
        int a, b;
        expected_codes(word, a, b);
        expect_codes(a, b, step);
    endtask

    // Drive one clock cycle
    // Call this on a falling edge. Inputs change there, half a period from the sampling edge, and
    // the codes are checked on the next falling edge, so that successive calls use successive edges.
    task automatic cycle(input int word, input logic do_load, input logic do_update);
        logic [5:0] before_a, before_b;
        int         count_a, count_b;

        phase_in = 7'(word);
        load = do_load;
        update = do_update;
        before_a = code_a;
        before_b = code_b;
        count_a = changes_a;
        count_b = changes_b;

        @(negedge clk);
        load = 1'b0;
        update = 1'b0;

        // each bus moves at most once, and both on one edge
        if (changes_a - count_a > 1 || changes_b - count_b > 1) begin
            $display("FAIL codes moved more than once in a cycle: CODEA %0d times, CODEB %0d times",
                     changes_a - count_a, changes_b - count_b);
            failures++;
        end
        if (code_a !== before_a && code_b !== before_b && changed_a != changed_b) begin
            $display("FAIL CODEA moved at %0.1f ns and CODEB at %0.1f ns", changed_a, changed_b);
            failures++;
        end
    endtask

    task automatic step_to(input int word);
        cycle(word, 1'b1, 1'b0);
        cycle(0, 1'b0, 1'b1);
    endtask

    // The expected map on its own
    task automatic check_expected_map;
        int a, b;
        $display("map: expected codes at the ends and the knee");
        expected_codes(0, a, b);
        report(a == 0 && b == 0, "expected map at P = 0", $sformatf("%0d and %0d", a, b));
        expected_codes(63, a, b);
        report(a == 63 && b == 0, "expected map at P = 63", $sformatf("%0d and %0d", a, b));
        expected_codes(64, a, b);
        report(a == 63 && b == 1, "expected map at P = 64", $sformatf("%0d and %0d", a, b));
        expected_codes(127, a, b);
        report(a == 63 && b == 63, "expected map at P = 127", $sformatf("%0d and %0d", a, b));
    endtask

    // Sequence checks of the registers
    task automatic check_sequence;
        $display("sequence: reset, load, update");
        #35;
        expect_codes(0, 0, "in reset");
        @(negedge clk) rst_n = 1'b1;
        cycle(90, 1'b0, 1'b1);
        expect_codes(0, 0, "update after reset gives the reset shadow");

        cycle(40, 1'b1, 1'b0);
        expect_codes(0, 0, "load without update leaves the codes");
        cycle(100, 1'b0, 1'b0);
        expect_codes(0, 0, "idle cycle leaves the codes");
        cycle(100, 1'b1, 1'b0);
        expect_codes(0, 0, "second load before update leaves the codes");
        cycle(7, 1'b0, 1'b1);
        expect_word(100, "update takes the later of two loads");
        cycle(3, 1'b0, 1'b1);
        expect_word(100, "update without load repeats the shadow");

        cycle(20, 1'b1, 1'b1);
        expect_word(100, "load and update together take the old shadow");
        cycle(55, 1'b0, 1'b1);
        expect_word(20, "next update takes the new shadow");
        cycle(55, 1'b0, 1'b1);
        expect_word(20, "a second update without load repeats the shadow");
        cycle(99, 1'b1, 1'b0);
        expect_word(20, "load without update leaves codes other than 0");

        cycle(127, 1'b1, 1'b1);
        expect_word(99, "load of 127 with update takes the old shadow");
        cycle(0, 1'b0, 1'b1);
        expect_codes(63, 63, "update of 127 holds at 126");

        // assert reset between edges, both buses must clear at once
        cycle(75, 1'b1, 1'b0);
        #3 rst_n = 1'b0;
        #1 expect_codes(0, 0, "asynchronous reset clears the codes");
        @(negedge clk) rst_n = 1'b1;
        cycle(30, 1'b0, 1'b1);
        expect_codes(0, 0, "reset clears the shadow too");

        step_to(82);
        expect_word(82, "load then update after reset");
    endtask

    // Every phase word through LOAD and UPDATE
    task automatic check_sweep;
        int failures_before;
        $display("sweep: 128 phase words");
        failures_before = failures;
        for (int word = 0; word < 128; word++) begin
            step_to(word);
            expect_word(word, $sformatf("P = %0d", word));
        end
        step_to(127);
        expect_codes(63, 63, "P = 127 gives 63 and 63");
        $display("sweep: %0d failures", failures - failures_before);
    endtask

    // Jumps where both buses move on one edge
    task automatic check_same_edge;
        int from [4] = '{10, 0, 120, 100};
        int to   [4] = '{100, 127, 5, 30};

        $display("same edge: both buses move together");
        for (int i = 0; i < 4; i++) begin
            logic [5:0] old_a, old_b;
            step_to(from[i]);
            old_a = code_a;
            old_b = code_b;
            cycle(to[i], 1'b1, 1'b0);
            cycle(0, 1'b0, 1'b1);
            expect_word(to[i], $sformatf("jump %0d to %0d", from[i], to[i]));
            if (code_a !== old_a && code_b !== old_b)
                report(changed_a == changed_b, $sformatf("jump %0d to %0d on one edge", from[i], to[i]),
                       $sformatf("CODEA at %0.1f ns, CODEB at %0.1f ns", changed_a, changed_b));
        end
    endtask

    // Every one-step move gives a sequential pair
    task automatic check_unit_steps;
        int failures_before;
        $display("unit steps: P to P + 1 and back");
        failures_before = failures;
        for (int word = 0; word < 127; word++) begin
            for (int direction = 0; direction < 2; direction++) begin
                int source, target;
                int old_a, old_b, moved_a, moved_b;
                bit pass;

                source = direction == 0 ? word : word + 1;
                target = direction == 0 ? word + 1 : word;
                step_to(source);
                old_a = code_a;
                old_b = code_b;
                step_to(target);
                moved_a = int'(code_a) - old_a;
                moved_b = int'(code_b) - old_b;

                // The hold at 126 leaves the codes still between 126 and 127.
                if ((^{code_a, code_b}) === 1'bx)
                    pass = 1'b0;
                else if (word == 126)
                    pass = moved_a == 0 && moved_b == 0;
                else if (direction == 0)
                    pass = (moved_a == 1 && moved_b == 0) || (moved_a == 0 && moved_b == 1);
                else
                    pass = (moved_a == -1 && moved_b == 0) || (moved_a == 0 && moved_b == -1);
                if (!pass) begin
                    $display("FAIL step %0d to %0d: CODEA %0d to %0d, CODEB %0d to %0d",
                             source, target, old_a, code_a, old_b, code_b);
                    failures++;
                end
            end
        end
        if (failures == failures_before)
            $display("ok   unit steps: every move changes one stage by one code");
        else
            $display("unit steps: %0d of 254 moves not sequential", failures - failures_before);
    endtask

    // Step P through the controller into the two-stage model
    // The phase must move one way over P = 0 to 126, and P = 127 must give the phase of 126.
    task automatic check_model;
        real phase [0:127];
        real step, previous_step, relative;
        int reversals = 0;

        $display("model: P = 0 to 127 through LOAD and UPDATE into fencephase2_model");
        for (int word = 0; word < 128; word++) begin
            step_to(word);
            #1 phase[word] = phase_deg;
        end
        relative = 0.0;
        previous_step = 0.0;
        for (int word = 1; word < 127; word++) begin
            step = fencephase_complex::wrap_deg(phase[word] - phase[word - 1]);
            if (step * previous_step < 0.0) reversals++;
            if (step != 0.0) previous_step = step;
            relative += step;
        end
        relative = relative < 0.0 ? -relative : relative;
        report(reversals == 0, "model", $sformatf("%0d reversals over P = 0 to 126", reversals));
        report(relative > 150.0 && relative < 360.0, "model",
               $sformatf("span %f deg over P = 0 to 126, expected 150 to 360 deg", relative));
        report(phase[127] == phase[126], "model",
               $sformatf("P = 127 gives %f deg, P = 126 gives %f deg", phase[127], phase[126]));
    endtask

    initial begin
        check_expected_map();
        check_sequence();
        check_sweep();
        check_same_edge();
        check_unit_steps();
        check_model();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
