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

    if (K < 8 || (K & (K - 1)) != 0) begin : g_bad_k
        $error("pap_counter: K must be a power of two, 8 or more");
    end

    // BIT CAPTURE

    // The decision is held from TCLK's falling edge, half a cycle after it was
    // made, and the sum's clock gate takes it while TCLK is low, so the gate's
    // latch retimes it to the next rising edge. At the slow corner the latest
    // decision leaves less than the latch's setup before TCLK falls at the
    // port, so the capture relies on the clock tree's insertion delay; the
    // flow's SDC carries the decision time as BIT's input delay.
    logic bit_held;

    always_latch
        if (TCLK) bit_held = BIT;

    // RESET RELEASE

    // TRST_N comes from the tester with no timing to TCLK, so its rise is
    // synchronised before the window opens. The window then counts the
    // decisions of rising edges 2 to K + 1 after the release.
    logic [1:0] release_sync;
    logic       running;
    logic       sync_clock;

    pap_counter_gate sync_gate (
        .CLK   (TCLK),
        .ENABLE(!running),
        .GCLK  (sync_clock)
    );

    always_ff @(posedge sync_clock or negedge TRST_N)
        if (!TRST_N) release_sync <= 2'b00;
        else         release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // WINDOW

    // Each count is split into two low bits and the rest, and the upper part
    // is clocked only when the low bits carry into it. Each flip-flop clocked
    // on every 492 MHz edge costs about 15 uW, so most of them are kept idle.
    logic         counting;
    logic         count_clock;
    logic         count_high_clock;
    logic [1:0]   count_low;
    logic [W-3:0] count_high;

    assign counting = running & ~VALID;

    pap_counter_gate count_gate (
        .CLK   (TCLK),
        .ENABLE(counting),
        .GCLK  (count_clock)
    );

    pap_counter_gate count_high_gate (
        .CLK   (TCLK),
        .ENABLE(counting && count_low == 2'b11),
        .GCLK  (count_high_clock)
    );

    always_ff @(posedge count_clock or negedge TRST_N)
        if (!TRST_N) count_low <= '0;
        else         count_low <= count_low + 1'b1;

    always_ff @(posedge count_high_clock or negedge TRST_N)
        if (!TRST_N) count_high <= '0;
        else         count_high <= count_high + 1'b1;

    // the window's last edge is also a carry into the upper bits
    always_ff @(posedge count_high_clock or negedge TRST_N)
        if (!TRST_N)          VALID <= 1'b0;
        else if (&count_high) VALID <= 1'b1;

    // ACCUMULATOR

    // Only a one is counted, so the sum's clock is gated by the decision too.
    logic         sum_clock;
    logic         sum_high_clock;
    logic [1:0]   sum_low;
    logic [W-2:0] sum_high;

    pap_counter_gate sum_gate (
        .CLK   (TCLK),
        .ENABLE(counting && bit_held),
        .GCLK  (sum_clock)
    );

    pap_counter_gate sum_high_gate (
        .CLK   (TCLK),
        .ENABLE(counting && bit_held && sum_low == 2'b11),
        .GCLK  (sum_high_clock)
    );

    always_ff @(posedge sum_clock or negedge TRST_N)
        if (!TRST_N) sum_low <= '0;
        else         sum_low <= sum_low + 1'b1;

    always_ff @(posedge sum_high_clock or negedge TRST_N)
        if (!TRST_N) sum_high <= '0;
        else         sum_high <= sum_high + 1'b1;

    assign CODE = {sum_high, sum_low};

endmodule

// The kit's latch clock gate: the enable is taken while CLK is low, so GCLK has no glitch.
module pap_counter_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

    sg13g2_lgcp_1 clock_gate (.GCLK(GCLK), .CLK(CLK), .GATE(ENABLE));

endmodule
