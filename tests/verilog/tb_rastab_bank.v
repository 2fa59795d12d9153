// Testbench of the behavioural bank model: latency of VALID after EN and the
// statistics of OUT. Prints "LATENCY <n>", "ONES <k> OF <n>", "VALIDLOW <0/1>".
`timescale 1ns/1ps
module tb;
    parameter integer LATENCY = 1;
    parameter integer BIAS_PPM = 0;
    parameter integer SAMPLES = 200000;
    reg clk = 0, en = 0;
    wire out, valid;
    rastab_bank #(.LATENCY(LATENCY), .BIAS_PPM(BIAS_PPM), .SEED(7)) dut(.CLK(clk), .EN(en), .OUT(out), .VALID(valid));
    always #5 clk = ~clk;
    integer edges = 0, ones = 0, n = 0, lat = -1, validlow;
    initial begin
        #23 en = 1;                       // in a low phase of CLK
        while (lat < 0) begin
            @(negedge clk) #0.1;
            edges = edges + 1;
            if (valid) lat = edges;
            if (edges > 20) lat = 99;
        end
        $display("LATENCY %0d", lat);
        while (n < SAMPLES) begin
            @(negedge clk) #0.1;
            ones = ones + out; n = n + 1;
        end
        $display("ONES %0d OF %0d", ones, n);
        en = 0;
        #1 validlow = !valid;
        $display("VALIDLOW %0d", validlow);
        $finish;
    end
endmodule
