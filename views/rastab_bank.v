// rastab_bank -- behavioural model of the rastab entropy bank (hand-over view).
//
// Ports as in the transistor-level bank (bank/bank.tcl): CLK, EN, OUT, VALID.
// EN is sampled by the clock gate while CLK is low; the bank then evaluates in
// every high phase of CLK and OUT takes a new bit at each falling edge of CLK.
// VALID rises with the first bit after enable (LATENCY falling edges; the
// transistor-level bank measured one) and falls as soon as EN falls.
//
// Randomness: each bit is 1 with probability 1/2 - BIAS_PPM * 1e-6 (the bank's
// bias |P1 - 1/2| predicted by the entropy model at a chosen corner and N; the
// datasheet gives the figure and how it was chosen). SEED fixes the sequence.
// Not synthesizable: a simulation model only.
`timescale 1ns/1ps
module rastab_bank #(
    parameter integer LATENCY  = 1,
    parameter integer BIAS_PPM = 0,
    parameter integer SEED     = 1
) (
    input  wire CLK,
    input  wire EN,
    output reg  OUT,
    output reg  VALID
);
    integer seed = SEED;
    integer count = 0;
    reg en_latched = 1'b0;
    // latch-based clock gate: EN passes while CLK is low
    always @(CLK or EN) if (!CLK) en_latched <= EN;
    always @(negedge CLK) begin
        if (en_latched) begin
            // a bit with P(1) = 1/2 - BIAS_PPM/1e6
            OUT <= ($unsigned($random(seed)) % 1000000) < (500000 - BIAS_PPM);
            if (count < LATENCY) count = count + 1;
            VALID <= (count >= LATENCY) && EN;
        end
    end
    always @(negedge EN) begin
        VALID <= 1'b0;
        count = 0;
    end
    initial begin
        OUT = 1'b0;
        VALID = 1'b0;
    end
endmodule
