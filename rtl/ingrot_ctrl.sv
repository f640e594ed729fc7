// ---------------------------------------------------------------------------
// ingrot_ctrl.sv : phase-code decoder and retiming register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ingrot_ctrl (
    input  logic        upd_clk,
    input  logic        rst_n,
    input  logic [6:0]  code,
    output logic        sign_i,
    output logic        sign_q,
    output logic [63:0] therm,
    output logic [63:0] therm_n
);

    // Arctangent table, T[k] = round(64 tan(k x 2.8125 deg) / (1 + tan(k x 2.8125 deg)))
    function automatic logic [6:0] arctan_units(input logic [4:0] fine);
        case (fine)
            5'd0:  arctan_units = 7'd0;
            5'd1:  arctan_units = 7'd3;
            5'd2:  arctan_units = 7'd6;
            5'd3:  arctan_units = 7'd8;
            5'd4:  arctan_units = 7'd11;
            5'd5:  arctan_units = 7'd13;
            5'd6:  arctan_units = 7'd15;
            5'd7:  arctan_units = 7'd17;
            5'd8:  arctan_units = 7'd19;
            5'd9:  arctan_units = 7'd21;
            5'd10: arctan_units = 7'd22;
            5'd11: arctan_units = 7'd24;
            5'd12: arctan_units = 7'd26;
            5'd13: arctan_units = 7'd27;
            5'd14: arctan_units = 7'd29;
            5'd15: arctan_units = 7'd30;
            5'd16: arctan_units = 7'd32;
            5'd17: arctan_units = 7'd34;
            5'd18: arctan_units = 7'd35;
            5'd19: arctan_units = 7'd37;
            5'd20: arctan_units = 7'd38;
            5'd21: arctan_units = 7'd40;
            5'd22: arctan_units = 7'd42;
            5'd23: arctan_units = 7'd43;
            5'd24: arctan_units = 7'd45;
            5'd25: arctan_units = 7'd47;
            5'd26: arctan_units = 7'd49;
            5'd27: arctan_units = 7'd51;
            5'd28: arctan_units = 7'd53;
            5'd29: arctan_units = 7'd56;
            5'd30: arctan_units = 7'd58;
            default: arctan_units = 7'd61;
        endcase
    endfunction

    // Quadrant mapping
    logic [1:0]  quadrant;
    logic [6:0]  table_units;
    logic [6:0]  units_b;
    logic        next_sign_i;
    logic        next_sign_q;
    logic [63:0] next_therm;

    assign quadrant    = code[6:5];
    assign table_units = arctan_units(code[4:0]);
    assign next_sign_i = quadrant == 2'd1 || quadrant == 2'd2;
    assign next_sign_q = quadrant[1];
    assign units_b     = quadrant[0] ? 7'd64 - table_units : table_units;

    always_comb begin
        for (int unit = 0; unit < 64; unit++)
            next_therm[unit] = unit < units_b;
    end

    // Reset synchronizer
    // rst_n asserts at once and releases two upd_clk edges later, so the
    // retiming register never leaves reset near an edge.
    logic [1:0] reset_sync;

    always_ff @(posedge upd_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // Retiming register
    // Signs and therm lines leave one register together, because a step
    // across a quadrant boundary moves units while a sign flips.
    always_ff @(posedge upd_clk or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            sign_i <= 1'b0;
            sign_q <= 1'b0;
            therm  <= '0;
        end else begin
            sign_i <= next_sign_i;
            sign_q <= next_sign_q;
            therm  <= next_therm;
        end
    end

    // Each unit's steering switches take both outputs of its register bit
    assign therm_n = ~therm;

endmodule
