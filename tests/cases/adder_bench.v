// ----------------------------------------------------------------------
// adder_bench.v   eladia_adder4 against a reference adder
// ----------------------------------------------------------------------

`timescale 1ns/1ps
module adder_bench;
    parameter DEPTH = 9;

    localparam real PERIOD  = 100.0;
    localparam real QUARTER = PERIOD / 4;
    localparam real START   = 50.0;
    localparam real MOVE    = 80.0;
    localparam real CAPTURE = DEPTH * QUARTER + 3 * PERIOD / 8;
    localparam real CLOCK   = START + CAPTURE - PERIOD * $floor(CAPTURE / PERIOD);
    localparam real LOOK    = CAPTURE + PERIOD / 2;

    reg  [3:0] a = 4'b0, b = 4'b0;
    reg        cin = 1'b0;
    reg        clk = 1'b0;
    reg        pc0 = 1'b0, pc1 = 1'b0, pc2 = 1'b0, pc3 = 1'b0;
    wire [3:0] s;
    wire       cout;

    reg  [8:0] vectors [0:255];
    reg  [1023:0] path;
    integer    count = 0, errors = 0, moves = 0;

    eladia_adder4 dut (.a(a), .b(b), .cin(cin), .clk(clk),
                       .pc0(pc0), .pc1(pc1), .pc2(pc2), .pc3(pc3), .s(s), .cout(cout));

    // Power-clock, high for half of each period
    initial begin #(START);               forever begin pc0 = 1; #(PERIOD / 2); pc0 = 0; #(PERIOD / 2); end end
    initial begin #(START + QUARTER);     forever begin pc1 = 1; #(PERIOD / 2); pc1 = 0; #(PERIOD / 2); end end
    initial begin #(START + 2 * QUARTER); forever begin pc2 = 1; #(PERIOD / 2); pc2 = 0; #(PERIOD / 2); end end
    initial begin #(START + 3 * QUARTER); forever begin pc3 = 1; #(PERIOD / 2); pc3 = 0; #(PERIOD / 2); end end
    initial begin #(CLOCK);               forever begin clk = 1; #(PERIOD / 2); clk = 0; #(PERIOD / 2); end end

    always @(a or b or cin)
        if (pc0 === 1'b1) begin
            $display("MOVE of a static input while pc0 is high at %0.1f ns", $realtime);
            moves = moves + 1;
        end

    // Vector list
    initial begin
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("NO VECTORS: give +vectors=FILE");
            $finish;
        end
        $readmemb(path, vectors);
        while (count < 256 && ^vectors[count] !== 1'bx)
            count = count + 1;
        if (count == 0) begin
            $display("NO VECTORS in %0s", path);
            $finish;
        end
    end

    // Vector n is taken by the pc0 rise at START + n * PERIOD
    initial begin : drive
        integer n;
        #1;
        for (n = 0; n < count; n = n + 1) begin
            #(START + (n - 1) * PERIOD + MOVE - $realtime);
            {a, b, cin} = vectors[n];
        end
    end

    initial begin : compare
        integer n;
        reg [4:0] want;
        #1;
        for (n = 0; n < count; n = n + 1) begin
            #(START + n * PERIOD + LOOK - $realtime);
            want = vectors[n][8:5] + vectors[n][4:1] + vectors[n][0];
            if ({cout, s} !== want) begin
                $display("MISMATCH vector %0d: %h + %h + %b gave cout %b s %h, wanted %b %h",
                         n, vectors[n][8:5], vectors[n][4:1], vectors[n][0], cout, s, want[4], want[3:0]);
                errors = errors + 1;
            end
        end
        $display("DONE %0d vectors, %0d errors, %0d moves", count, errors, moves);
        $finish;
    end
endmodule
