`timescale 1ps / 1ps

// The routed netlist of the K = 64 counter against the reference model of
// tb/pap_counter_tb.sv, compiled with PAP_GATES and the kit's cell models.
module pap_counter_gates_tb;

    localparam longint TIME_LIMIT = 64'd100_000_000;  // 100 us

    int failures;
    int unknown_outputs;
    bit done;
    int unfinished;

    pap_counter_check #(.K(64), .SEED(1)) check_64 (
        .failures       (failures),
        .unknown_outputs(unknown_outputs),
        .done           (done)
    );

    initial begin
        fork
            wait (done);
            #TIME_LIMIT;
        join_any

        if (!done) begin
            $display("sequence unfinished at %0t ps", $time);
            unfinished = 1;
        end

        $display("failures = %0d", failures + unfinished);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
