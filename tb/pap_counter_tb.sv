`timescale 1ps / 1ps

module pap_counter_check #(
    parameter int K    = 64,
    parameter int SEED = 1
) (
    output int failures,
    output int unknown_outputs,
    output bit done
);

    localparam int W        = $clog2(K);
    localparam int PERIOD   = 2032;  // TCLK near 2.03125 ns, on the 1 ps grid
    localparam int HALF     = PERIOD / 2;
    localparam int MARGIN   = 2;   // closest approach of a BIT change to a TCLK edge
    localparam int REPORTED = 10;  // mismatches printed in full

    logic       TCLK;
    logic       TRST_N;
    logic       BIT;
    logic [W:0] CODE;
    logic       VALID;

    // The routed netlist has no parameter: it is the K = 64 counter.
`ifdef PAP_GATES
    pap_counter dut (
`else
    pap_counter #(.K(K)) dut (
`endif
        .TCLK  (TCLK),
        .TRST_N(TRST_N),
        .BIT   (BIT),
        .CODE  (CODE),
        .VALID (VALID)
    );

    // CLOCK

    bit clock_on;

    initial TCLK = 1'b0;

    always begin
        wait (clock_on);
        #HALF TCLK = 1'b1;
        #HALF TCLK = 1'b0;
    end

    // BIT DRIVER

    typedef enum int {
        BIT_LEVEL,          // constant bit_level
        BIT_RANDOM,         // random value, changed anywhere in the cycle
        BIT_WALK,           // walk_high ones in every K cycles, one offset a window
        BIT_NEAR_EDGE,      // random value, changed near_offset after the rising edge
        BIT_PULSE_AT_FALL,  // high only around the falling edge
        BIT_DIP_AT_FALL     // low only around the falling edge
    } bit_mode_t;

    bit_mode_t   bit_mode;
    logic        bit_level;
    int          walk_high;
    int          walk_phase;
    int          walk_offset;
    int          near_offset;
    int unsigned cycle;
    integer      seed = SEED;
    int          offset;
    logic        value;

    function automatic int random_below(input int limit);
        return {$random(seed)} % limit;
    endfunction

    // Offsets within MARGIN of either TCLK edge are skipped, because a change
    // on the edge itself would race the model's own sampling.
    function automatic int random_offset();
        int candidate;
        do
            candidate = MARGIN + random_below(PERIOD - 2 * MARGIN + 1);
        while (candidate > HALF - MARGIN && candidate < HALF + MARGIN);
        return candidate;
    endfunction

    always @(posedge TCLK) begin
        cycle++;
        case (bit_mode)
            BIT_LEVEL: begin
                #(random_offset()) BIT = bit_level;
            end
            BIT_RANDOM: begin
                offset = random_offset();
                value  = random_below(2);
                #offset BIT = value;
            end
            BIT_WALK: begin
                value = ((cycle + walk_phase) % K) < walk_high;
                #walk_offset BIT = value;
            end
            BIT_NEAR_EDGE: begin
                value = random_below(2);
                #near_offset BIT = value;
            end
            BIT_PULSE_AT_FALL: begin
                #(HALF - MARGIN) BIT = 1'b1;
                #(2 * MARGIN)    BIT = 1'b0;
            end
            BIT_DIP_AT_FALL: begin
                #(HALF - MARGIN) BIT = 1'b0;
                #(2 * MARGIN)    BIT = 1'b1;
            end
        endcase
    end

    // REFERENCE MODEL

    // The window is BIT at the falling edges that follow rising edges 2 to
    // K + 1 after TRST_N rises, and VALID rises on rising edge K + 2.
    int unsigned model_edges;
    int unsigned model_sum;

    always @(TRST_N)
        if (TRST_N !== 1'b1) begin
            model_edges = 0;
            model_sum   = 0;
        end

    always @(posedge TCLK)
        if (TRST_N === 1'b1) model_edges++;

    always @(negedge TCLK)
        if (TRST_N === 1'b1 && model_edges >= 2 && model_edges <= K + 1)
            model_sum += BIT;

    // CHECKS

    task automatic fail(input string what, input int got, input int expected);
        failures++;
        if (failures <= REPORTED)
            $display("K %0d mismatch at %0t ps: %s %0d, expected %0d", K, $time, what, got, expected);
    endtask

    task automatic check();
        logic expected_valid;

        expected_valid = TRST_N === 1'b1 && model_edges >= K + 2;

        if ($isunknown(CODE) || $isunknown(VALID)) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("K %0d unknown output at %0t ps: CODE %b, VALID %b", K, $time, CODE, VALID);
        end

        if (VALID !== expected_valid)
            fail("VALID", VALID, expected_valid);
        if (expected_valid && CODE !== model_sum)
            fail("CODE", CODE, model_sum);
        if (TRST_N === 1'b0 && CODE !== '0)
            fail("CODE in reset", CODE, 0);
    endtask

    always @(TCLK) begin
        #100;
        check();
    end

    task automatic expect_code(input int expected);
        if (VALID !== 1'b1)
            fail("VALID at the end of the window", VALID, 1);
        if (CODE !== expected)
            fail("CODE against its known answer", CODE, expected);
    endtask

    // SEQUENCES

    // The mode changes on a falling edge, away from the driver's rising edge,
    // and several cycles before the window opens.
    task automatic enter_reset(input bit_mode_t mode);
        @(negedge TCLK);
        bit_mode = mode;
        #300 TRST_N = 1'b0;
        #5 check();
        repeat (3) @(posedge TCLK);
    endtask

    task automatic release_reset(input bit in_high_phase);
        if (in_high_phase)
            @(posedge TCLK);
        else
            @(negedge TCLK);
        #300 TRST_N = 1'b1;
    endtask

    // One window with mode during the samples and hold_mode after VALID, so
    // that CODE is seen to hold while BIT keeps moving.
    task automatic window(input bit_mode_t mode, input bit_mode_t hold_mode,
                          input int hold_cycles, input int expected);
        enter_reset(mode);
        release_reset(random_below(2));
        repeat (K + 2) @(posedge TCLK);
        @(negedge TCLK);
        bit_mode  = hold_mode;
        bit_level = ~bit_level;
        repeat (hold_cycles + 1) @(posedge TCLK);
        #200;
        if (expected >= 0)
            expect_code(expected);
    endtask

    task automatic walk(input int high, input int hold_cycles);
        walk_high   = high;
        walk_phase  = random_below(K);
        walk_offset = random_offset();
        window(BIT_WALK, BIT_RANDOM, hold_cycles, high);
    endtask

    task automatic near_edge(input int change_offset);
        near_offset = change_offset;
        window(BIT_NEAR_EDGE, BIT_RANDOM, 4, -1);
    endtask

    initial begin
        failures        = 0;
        unknown_outputs = 0;
        done            = 1'b0;
        clock_on        = 1'b0;
        BIT             = 1'b0;
        bit_mode        = BIT_LEVEL;
        bit_level       = 1'b0;

        // POWER-UP WITH THE CLOCK STOPPED

        // TRST_N starts unknown and falls at 1 ps, because a net that is low
        // from time zero gives the asynchronous reset no edge to act on.
        #1 TRST_N = 1'b0;
        #10 check();
        clock_on = 1'b1;
        repeat (4) @(posedge TCLK);

        // KNOWN ANSWERS

        bit_level = 1'b0;
        window(BIT_LEVEL, BIT_LEVEL, 8, 0);
        bit_level = 1'b1;
        window(BIT_LEVEL, BIT_LEVEL, 8, K);
        window(BIT_PULSE_AT_FALL, BIT_DIP_AT_FALL, 8, K);
        window(BIT_DIP_AT_FALL, BIT_PULSE_AT_FALL, 8, 0);
        walk(1, 2);
        walk(K / 2, 2);
        walk(K * 5 / 16, 2);
        walk(K * 2 / 5, 2);
        walk(K - 1, 2);

        // BIT CHANGES AROUND BOTH EDGES

        near_edge(HALF - MARGIN);
        near_edge(HALF + MARGIN);
        near_edge(MARGIN);
        near_edge(PERIOD - MARGIN);

        // CODE HELD FOR THREE MORE WINDOWS

        window(BIT_RANDOM, BIT_RANDOM, 3 * K, -1);

        // RESET IN THE MIDDLE OF A WINDOW

        enter_reset(BIT_RANDOM);
        release_reset(1'b0);
        repeat (K / 2) @(posedge TCLK);
        #300 TRST_N = 1'b0;
        #5 check();
        window(BIT_RANDOM, BIT_RANDOM, 4, -1);

        // RESET WITH THE CLOCK STOPPED

        clock_on = 1'b0;
        #(2 * PERIOD);
        TRST_N = 1'b0;
        #5 check();
        #(2 * PERIOD);
        TRST_N = 1'b1;
        #5 check();
        clock_on = 1'b1;
        repeat (K + 3) @(posedge TCLK);
        #200;
        if (VALID !== 1'b1)
            fail("VALID after a release with the clock stopped", VALID, 1);

        // RANDOM WINDOWS

        repeat (24) begin
            walk(random_below(K + 1), random_below(K));
            window(BIT_RANDOM, BIT_RANDOM, random_below(K), -1);
        end

        enter_reset(BIT_LEVEL);
        done = 1'b1;
    end

endmodule

module pap_counter_tb;

    localparam longint TIME_LIMIT = 64'd100_000_000;  // 100 us

    int failures_64;
    int failures_16;
    int unknown_64;
    int unknown_16;
    bit done_64;
    bit done_16;
    int unfinished;

    pap_counter_check #(.K(64), .SEED(1)) check_64 (
        .failures       (failures_64),
        .unknown_outputs(unknown_64),
        .done           (done_64)
    );

    pap_counter_check #(.K(16), .SEED(2)) check_16 (
        .failures       (failures_16),
        .unknown_outputs(unknown_16),
        .done           (done_16)
    );

    initial begin
        fork
            wait (done_64 && done_16);
            #TIME_LIMIT;
        join_any

        if (!(done_64 && done_16)) begin
            $display("sequence unfinished at %0t ps", $time);
            unfinished = 1;
        end

        $display("failures = %0d", failures_64 + failures_16 + unfinished);
        $display("unknown_outputs = %0d", unknown_64 + unknown_16);
        $finish;
    end

endmodule
