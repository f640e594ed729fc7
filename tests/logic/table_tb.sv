// ---------------------------------------------------------------------------
// table_tb.sv : decoder outputs of every code
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module table_tb;

    logic        upd_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  code = 7'd0;
    logic        sign_i, sign_q;
    logic [63:0] therm, therm_n;

    ingrot_ctrl dut (.*);

    function automatic int ones(input logic [63:0] value);
        ones = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            ones += value[bit_index];
    endfunction

    // one line a code: code, units on B, sign_i, sign_q, complement check
    initial begin
        #1 rst_n = 1'b1;
        repeat (2) begin
            #1 upd_clk = 1'b1;
            #1 upd_clk = 1'b0;
        end
        for (int value = 0; value < 128; value++) begin
            code = value[6:0];
            #1 upd_clk = 1'b1;
            #1 upd_clk = 1'b0;
            $display("%0d %0d %0d %0d %0d %0d", value, ones(therm), sign_i, sign_q,
                     therm_n === ~therm, therm === (64'hffff_ffff_ffff_ffff >> (64 - ones(therm))));
        end
        $finish;
    end

endmodule
