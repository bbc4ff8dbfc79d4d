// fencephase2_ctrl reset test

`timescale 1ns/1ps

module fencephase2_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [6:0] phase_in;
    logic       load;
    logic       update;
    wire  [5:0] code_a;
    wire  [5:0] code_b;

    logic [11:0] unknown_bits = 12'd0;
    int          unknown_outputs;

    fencephase2_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .PHASE_IN(phase_in),
        .LOAD(load), .UPDATE(update), .CODEA(code_a), .CODEB(code_b)
    );

    always #10 clk = ~clk;

    // Record every code bit that is not 0 or 1
    task automatic sample(input string step);
        for (int i = 0; i < 6; i++) begin
            if (code_a[i] !== 1'b0 && code_a[i] !== 1'b1) begin
                if (!unknown_bits[i])
                    $display("unknown CODEA[%0d] = %b %s", i, code_a[i], step);
                unknown_bits[i] = 1'b1;
            end
            if (code_b[i] !== 1'b0 && code_b[i] !== 1'b1) begin
                if (!unknown_bits[6 + i])
                    $display("unknown CODEB[%0d] = %b %s", i, code_b[i], step);
                unknown_bits[6 + i] = 1'b1;
            end
        end
    endtask

    initial begin
        // Leave the data inputs unknown through reset, so that only RST_N can clear the registers.
        rst_n = 1'bx;
        phase_in = 7'bx;
        load = 1'bx;
        update = 1'bx;
        #25 rst_n = 1'b0;
        $display("reset asserted with unknown inputs");
        repeat (3) begin
            @(negedge clk) sample("in reset");
        end

        $display("reset released, LOAD and UPDATE low");
        load = 1'b0;
        update = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk) sample("after reset, idle");
        end

        $display("update without load");
        update = 1'b1;
        repeat (2) begin
            @(negedge clk) sample("after reset, update");
        end
        unknown_outputs = 0;
        for (int i = 0; i < 12; i++)
            unknown_outputs += unknown_bits[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
