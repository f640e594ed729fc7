// ---------------------------------------------------------------------------
// ctrl_tb.sv : decoder and retiming register against the model's table
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 4.0;
    localparam real LAUNCH = 1.5;
    localparam int  MAX_VECTORS = 65536;

    logic        upd_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [6:0]  code = 7'd0;
    logic        sign_i, sign_q;
    logic [63:0] therm, therm_n;

    ingrot_ctrl dut (.*);

    always #(PERIOD / 2) upd_clk = ~upd_clk;

    // Vector words, one a line: code, units on B, sign_i, sign_q
    logic [23:0] vectors [0:MAX_VECTORS - 1];
    string       path;
    int          count;
    longint      checks = 0;
    longint      mismatches = 0;

    function automatic logic [63:0] thermometer(input logic [7:0] units);
        for (int line = 0; line < 64; line++)
            thermometer[line] = line < units;
    endfunction

    // Each output line that differs counts once
    task automatic check(input logic [23:0] vector);
        logic [63:0] want;
        want = thermometer(vector[15:8]);
        mismatches += (sign_i !== vector[4]);
        mismatches += (sign_q !== vector[0]);
        for (int line = 0; line < 64; line++) begin
            mismatches += (therm[line] !== want[line]);
            mismatches += (therm_n[line] !== ~want[line]);
        end
        checks += 130;
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "ctrl_tb: +vectors=FILE and +count=N are needed");
        if (count < 1 || count > MAX_VECTORS)
            $fatal(1, "ctrl_tb: %0d vectors is out of range", count);
        $readmemh(path, vectors, 0, count - 1);
        for (int index = 0; index < count; index++)
            if ($isunknown(vectors[index]))
                $fatal(1, "ctrl_tb: vector %0d of %s is missing or garbled", index, path);

        // Reset, then two edges through the synchronizer
        #0.5 rst_n = 1'b0;
        #0.5 rst_n = 1'b1;
        repeat (2) @(posedge upd_clk);
        #LAUNCH code = vectors[0][22:16];

        // The register must hold each code from the edge that samples it
        // to the next edge, before and after the next code is launched.
        for (int index = 0; index < count; index++) begin
            @(posedge upd_clk);
            #0.5 check(vectors[index]);
            #(LAUNCH - 0.5) if (index + 1 < count) code = vectors[index + 1][22:16];
            #(PERIOD - LAUNCH - 0.5) check(vectors[index]);
        end

        $display("ctrl_tb vectors %0d checks %0d mismatches %0d", count, checks, mismatches);
        $finish;
    end

endmodule
