// fencephase2 phase-word registers

module fencephase2_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [6:0] PHASE_IN,
    input  logic       LOAD,
    input  logic       UPDATE,
    output logic [5:0] CODEA,
    output logic [5:0] CODEB
);

    logic [6:0] shadow;
    logic [6:0] held;
    logic [5:0] map_a;
    logic [5:0] map_b;
    logic [5:0] active_a;
    logic [5:0] active_b;

    // shadow register, written by LOAD
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            shadow <= 7'd0;
        else if (LOAD)
            shadow <= PHASE_IN;
    end

    // map the shadow word onto the stage codes
    // Hold P = 127 at 126, because CODEB = 64 would wrap to 0 and drop a whole stage of phase.
    always_comb begin
        held = (shadow == 7'd127) ? 7'd126 : shadow;
        if (held[6]) begin
            // P = 64 to 126: stage A at its end code, stage B takes P - 63 (1 to 63)
            map_a = 6'd63;
            map_b = 6'(held - 7'd63);
        end else begin
            // P = 0 to 63: stage A takes P, stage B rests at code 0
            map_a = held[5:0];
            map_b = 6'd0;
        end
    end

    // active registers, written by UPDATE
    // Register the mapped codes, so that both buses come from flops and change on one edge.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            active_a <= 6'd0;
            active_b <= 6'd0;
        end else if (UPDATE) begin
            active_a <= map_a;
            active_b <= map_b;
        end
    end

    assign CODEA = active_a;
    assign CODEB = active_b;

endmodule
