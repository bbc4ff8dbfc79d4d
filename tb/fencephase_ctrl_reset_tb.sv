// fencephase_ctrl reset test

`timescale 1ns/1ps

module fencephase_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [5:0] code_in;
    logic       load;
    logic       update;
    wire  [5:0] code;

    logic [5:0] unknown_bits = 6'd0;
    int         unknown_outputs;

    fencephase_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .CODE_IN(code_in),
        .LOAD(load), .UPDATE(update), .CODE(code)
    );

    always #10 clk = ~clk;

    // Record every CODE bit that is not 0 or 1
    task automatic sample(input string step);
        for (int i = 0; i < 6; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) begin
                if (!unknown_bits[i])
                    $display("unknown CODE[%0d] = %b %s", i, code[i], step);
                unknown_bits[i] = 1'b1;
            end
    endtask

    initial begin
        // Leave the data inputs unknown through reset, so that only RST_N can clear the registers.
        rst_n = 1'bx;
        code_in = 6'bx;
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
        for (int i = 0; i < 6; i++)
            unknown_outputs += unknown_bits[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
