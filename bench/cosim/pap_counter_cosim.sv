`timescale 1ps / 1ps

module pap_counter_cosim (
    input  logic       TCLK,
    input  logic       TRST_N,
    input  logic       BIT,
    output logic [6:0] CODE,
    output logic       VALID
);

    // The VPI shim sets every input low at time zero without an event, so the
    // asynchronous reset would never act and every flop would stay unknown.
    // Holding the reset input high for the first picosecond gives it an edge,
    // as the level-sensitive reset of the real flops would.
    logic power_on = 1'b1;

    initial #1 power_on = 1'b0;

    pap_counter #(.K(64)) counter (
        .TCLK  (TCLK),
        .TRST_N(TRST_N | power_on),
        .BIT   (BIT),
        .CODE  (CODE),
        .VALID (VALID)
    );

endmodule
