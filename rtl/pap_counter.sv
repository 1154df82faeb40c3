// Accumulate-and-dump counter that turns K comparator decisions into a static duty-cycle code.
`timescale 1ns / 1ps

module pap_counter #(
    parameter int K = 64
) (
    input  logic               TCLK,
    input  logic               TRST_N,
    input  logic               BIT,
    output logic [$clog2(K):0] CODE,
    output logic               VALID
);

    localparam int W = $clog2(K);

    if (K < 2 || (K & (K - 1)) != 0) begin : g_bad_k
        $error("pap_counter: K must be a power of two");
    end

    // BIT CAPTURE AND RETIMING

    logic bit_fall;  // comparator decision, half a cycle old
    logic bit_rise;  // the same decision on the rising edge

    always_ff @(negedge TCLK or negedge TRST_N)
        if (!TRST_N) bit_fall <= 1'b0;
        else         bit_fall <= BIT;

    always_ff @(posedge TCLK or negedge TRST_N)
        if (!TRST_N) bit_rise <= 1'b0;
        else         bit_rise <= bit_fall;

    // RESET RELEASE

    // TRST_N comes from the tester with no timing to TCLK, so its rise is
    // synchronised before the window opens. Two edges of latency also let the
    // first counted decision pass both capture stages.
    logic [1:0] release_sync;
    logic       running;

    always_ff @(posedge TCLK or negedge TRST_N)
        if (!TRST_N) release_sync <= 2'b00;
        else         release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // CLOCK GATE

    logic counting;
    logic gate_open;
    logic gated_clock;

    assign counting = running & ~VALID;

    always_latch
        if (!TRST_N)    gate_open = 1'b0;
        else if (!TCLK) gate_open = counting;

    assign gated_clock = TCLK & gate_open;

    // WINDOW AND ACCUMULATOR

    logic [W-1:0] sample_count;
    logic [W:0]   sum;

    always_ff @(posedge gated_clock or negedge TRST_N)
        if (!TRST_N) begin
            sample_count <= '0;
            sum          <= '0;
        end else begin
            sample_count <= sample_count + 1'b1;
            sum          <= sum + bit_rise;
        end

    always_ff @(posedge TCLK or negedge TRST_N)
        if (!TRST_N)                                    VALID <= 1'b0;
        else if (counting && sample_count == W'(K - 1)) VALID <= 1'b1;

    assign CODE = sum;

endmodule
