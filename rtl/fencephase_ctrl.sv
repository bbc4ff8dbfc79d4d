// fencephase code registers

module fencephase_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [5:0] CODE_IN,
    input  logic       LOAD,
    input  logic       UPDATE,
    output logic [5:0] CODE
);

    logic [5:0] shadow;
    logic [5:0] active;

    // shadow register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            shadow <= 6'd0;
        else if (LOAD)
            shadow <= CODE_IN;
    end

    // active register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            active <= 6'd0;
        else if (UPDATE)
            active <= shadow;
    end

    assign CODE = active;

endmodule
