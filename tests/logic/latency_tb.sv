// ---------------------------------------------------------------------------
// latency_tb.sv : one-edge latency of the retiming register
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module latency_tb;

    logic        upd_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  code = 7'd0;
    logic        sign_i, sign_q;
    logic [63:0] therm, therm_n;
    int          errors = 0;

    ingrot_ctrl dut (.*);

    always #2 upd_clk = ~upd_clk;

    function automatic int ones(input logic [63:0] value);
        ones = 0;
        for (int bit_index = 0; bit_index < 64; bit_index++)
            ones += value[bit_index];
    endfunction

    // Each code is launched 1 ns after a rising edge and must appear right
    // after the next rising edge, not one edge later.
    task automatic step(input logic [6:0] next, input int units, input logic want_i, input logic want_q);
        @(posedge upd_clk);
        #1 code = next;
        @(posedge upd_clk);
        #0.1;
        if (ones(therm) != units || therm_n !== ~therm || sign_i !== want_i || sign_q !== want_q) begin
            $display("FAIL code %0d: %0d units, signs %b%b after one edge", next, ones(therm), sign_i, sign_q);
            errors++;
        end
    endtask

    initial begin
        #3 rst_n = 1'b1;
        repeat (2) @(posedge upd_clk);
        step(7'd16, 32, 1'b0, 1'b0);
        step(7'd33, 61, 1'b1, 1'b0);
        step(7'd65, 3, 1'b1, 1'b1);
        step(7'd127, 3, 1'b0, 1'b1);
        step(7'd0, 0, 1'b0, 1'b0);
        if (errors == 0)
            $display("PASS");
        $finish;
    end

endmodule
