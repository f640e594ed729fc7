// ---------------------------------------------------------------------------
// ingrot_ctrl_cosim.sv : ingrot_ctrl ports for ngspice d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Output ports are at most 32 bits wide, because d_cosim's Verilator shim
// moves each bit with a shift of a 32-bit integer. Each port maps to the
// node vector most significant bit first.
module ingrot_ctrl_cosim (
    input  logic [8:0]  pins_in,
    output logic [1:0]  signs,
    output logic [31:0] therm_high,
    output logic [31:0] therm_low,
    output logic [31:0] therm_n_high,
    output logic [31:0] therm_n_low
);

    // pins_in = {rst_n, upd_clk, code[6:0]}, signs = {sign_i, sign_q}
    logic [63:0] therm;
    logic [63:0] therm_n;

    assign therm_high   = therm[63:32];
    assign therm_low    = therm[31:0];
    assign therm_n_high = therm_n[63:32];
    assign therm_n_low  = therm_n[31:0];

    ingrot_ctrl ctrl (
        .upd_clk (pins_in[7]),
        .rst_n   (pins_in[8]),
        .code    (pins_in[6:0]),
        .sign_i  (signs[1]),
        .sign_q  (signs[0]),
        .therm   (therm),
        .therm_n (therm_n)
    );

endmodule
