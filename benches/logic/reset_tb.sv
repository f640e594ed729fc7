// ---------------------------------------------------------------------------
// reset_tb.sv : asynchronous reset and synchronizer release
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 4.0;
    localparam real LAUNCH = 1.5;
    localparam real NEAR = 0.02;
    localparam int  MAX_VECTORS = 65536;
    localparam int  SAMPLING_EDGE = 3;

    logic        upd_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [6:0]  code = 7'd0;
    logic        sign_i, sign_q;
    logic [63:0] therm, therm_n;

    ingrot_ctrl dut (.*);

    always #(PERIOD / 2) upd_clk = ~upd_clk;

    logic [23:0] vectors [0:MAX_VECTORS - 1];
    string       path;
    int          count;
    int          edges;
    int          edge_index = 0;
    int          resets = 0;
    longint      checks = 0;
    longint      mismatches = 0;
    longint      unknown_outputs = 0;

    // Expected lines
    // The reset state (code 0's lines) holds from the moment rst_n falls
    // until the third edge after release, the first that samples a code.
    logic [23:0] vector = 24'h0;
    logic [23:0] held = 24'h0;
    int          since_release = 0;
    bit          armed = 1'b0;

    always @(negedge rst_n) begin
        armed = 1'b1;
        resets++;
        since_release = 0;
        held = 24'h0;
    end

    always @(posedge upd_clk) begin
        edge_index++;
        if (rst_n === 1'b1) begin
            since_release++;
            if (since_release >= SAMPLING_EDGE)
                held = vector;
        end
    end

    // Codes change every update, in reset too
    always @(posedge upd_clk) begin
        #LAUNCH vector = vectors[edge_index % count];
        code = vector[22:16];
    end

    function automatic logic [63:0] thermometer(input logic [7:0] units);
        for (int line = 0; line < 64; line++)
            thermometer[line] = line < units;
    endfunction

    // An unknown line counts as unknown; a known line that differs, as a mismatch
    function automatic void compare(input logic value, input logic want);
        if ($isunknown(value))
            unknown_outputs++;
        else if (value !== want)
            mismatches++;
    endfunction

    task automatic check();
        logic [63:0] want;
        if (!armed)
            return;
        want = thermometer(held[15:8]);
        compare(sign_i, held[4]);
        compare(sign_q, held[0]);
        for (int line = 0; line < 64; line++) begin
            compare(therm[line], want[line]);
            compare(therm_n[line], ~want[line]);
        end
        checks += 130;
    endtask

    // At every edge and through the period
    always @(posedge upd_clk) begin
        #0.01 check();
        #0.99 check();
        #1.0  check();
        #1.0  check();
        #0.9  check();
    end

    // Right after every change of rst_n
    always @(rst_n) begin
        #0.01 check();
    end

    task automatic to_edge(input int index);
        while (edge_index < index)
            @(posedge upd_clk);
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("edges=%d", edges))
            $fatal(1, "reset_tb: +vectors=FILE, +count=N and +edges=N are needed");
        if (count < 1 || count > MAX_VECTORS || edges < 240)
            $fatal(1, "reset_tb: %0d vectors or %0d edges is out of range", count, edges);
        $readmemh(path, vectors, 0, count - 1);
        for (int index = 0; index < count; index++)
            if ($isunknown(vectors[index]))
                $fatal(1, "reset_tb: vector %0d of %s is missing or garbled", index, path);

        // First reset, before any edge, held over three edges
        #1.0 rst_n = 1'b0;
        to_edge(3);
        #1.0 rst_n = 1'b1;

        // Mid-run, between edges, held over two edges
        to_edge(60);
        #2.5 rst_n = 1'b0;
        to_edge(62);
        #1.0 rst_n = 1'b1;

        // Close to edges: asserted just before one, released just before another
        to_edge(119);
        #(PERIOD - NEAR) rst_n = 1'b0;
        to_edge(122);
        #(PERIOD - NEAR) rst_n = 1'b1;

        // A short pulse just after an edge, crossing none
        to_edge(180);
        #NEAR rst_n = 1'b0;
        #0.5  rst_n = 1'b1;

        to_edge(edges);
        #(PERIOD - 0.05);
        $display("reset_tb edges %0d resets %0d checks %0d unknown_outputs %0d mismatches %0d",
                 edge_index, resets, checks, unknown_outputs, mismatches);
        $finish;
    end

endmodule
