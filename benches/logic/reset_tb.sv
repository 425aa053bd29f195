// maysram16 controller reset test

`timescale 1ns / 1ps

module reset_tb #(
    parameter real HOLD
);

    localparam real PERIOD = 5.0;
    localparam real HIGH_TIME = PERIOD / 2;
    localparam real ACCESS = 4 * PERIOD;
    localparam real SAMPLE = 4.0;
    localparam real SETTLE = 0.001;
    localparam int  MAX_CYCLES = 400;

    logic        CLK4 = 1'b0;
    logic        RST_N = 1'b1;
    logic        WE;
    logic [3:0]  A;
    logic [15:0] D;
    wire         PRE_B, WLEN, RDEN, RISO_B, WEN, SAEN;
    wire  [3:0]  PA, PB;
    wire  [15:0] D_L, Q;
    int          model_failures;

    wire  [28:0] outputs = {PRE_B, WLEN, RDEN, RISO_B, WEN, PA, PB, D_L};
    logic [28:0] unknown_bits = '0;
    bit          armed = 1'b0;
    int          failures = 0;
    int          releases = 0;
    logic [15:0] expected_word [16];
    logic [15:0] expected_q = 'x;

    `include "harness.svh"

    function automatic string output_name(input int index);
        case (index)
            28: output_name = "PRE_B";
            27: output_name = "WLEN";
            26: output_name = "RDEN";
            25: output_name = "RISO_B";
            24: output_name = "WEN";
            default:
                if (index >= 20)
                    output_name = $sformatf("PA[%0d]", index - 20);
                else if (index >= 16)
                    output_name = $sformatf("PB[%0d]", index - 16);
                else
                    output_name = $sformatf("D_L[%0d]", index);
        endcase
    endfunction

    // Record every output bit that is ever x or z once armed
    task automatic check_known();
        for (int index = 0; index < 29; index++)
            if ($isunknown(outputs[index]) && !unknown_bits[index]) begin
                unknown_bits[index] = 1'b1;
                $display("UNKNOWN %t: %s is %b", $realtime, output_name(index), outputs[index]);
            end
    endtask

    // Arm as soon as RST_N first falls, since the reset is asynchronous
    initial begin
        @(negedge RST_N);
        #(SETTLE);
        armed = 1'b1;
        check_known();
    end

    always @(outputs or CLK4)
        if (armed)
            check_known();

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic fail(input string what, input string seen, input string wanted);
        failures++;
        $display("FAIL %t: %s is %s, expected %s", $realtime, what, seen, wanted);
    endtask

    task automatic drive(input logic [20:0] next);
        {WE, A, D} = next;
    endtask

    // Check that the controller is parked in P3 with every enable off
    task automatic check_parked(input string when);
        if ({PRE_B, WLEN, RDEN, RISO_B, WEN} !== 5'b00010)
            fail($sformatf("%s, {PRE_B,WLEN,RDEN,RISO_B,WEN}", when),
                 $sformatf("%b", {PRE_B, WLEN, RDEN, RISO_B, WEN}), "00010");
    endtask

    // Check that the captured inputs are cleared
    task automatic check_cleared(input string when);
        if ({PA, PB, D_L} !== 24'h000000)
            fail($sformatf("%s, {PA,PB,D_L}", when), $sformatf("%b_%b_%h", PA, PB, D_L),
                 "0000_0000_0000");
    endtask

    always @(CLK4)
        if (armed && RST_N === 1'b0) begin
            #(SETTLE);
            check_parked("during reset");
            check_cleared("during reset");
        end

    // Run one access, checking its first phases
    // The inputs of the following access are driven one hold time after this one starts.
    task automatic access(input realtime start, input logic write, input logic [3:0] address,
                          input logic [15:0] data, input logic [20:0] next, input int phases);
        logic read;
        logic [4:0] phase_outputs, expected_outputs;
        logic [23:0] captured;
        read = !write;
        captured = {4'b0001 << address[1:0], 4'b0001 << address[3:2], data};

        wait_until(start + HOLD);
        drive(next);

        for (int phase = 0; phase < phases; phase++) begin
            wait_until(start + phase * PERIOD + SAMPLE);
            phase_outputs = {PRE_B, WLEN, RDEN, RISO_B, WEN};
            expected_outputs = {phase != 3, phase < 2, read && phase < 2,
                                !(read && phase == 0), write && phase < 2};
            if (phase_outputs !== expected_outputs)
                fail($sformatf("access starting %t, P%0d {PRE_B,WLEN,RDEN,RISO_B,WEN}", start,
                               phase),
                     $sformatf("%b", phase_outputs), $sformatf("%b", expected_outputs));

            if (phase < 3 && {PA, PB, D_L} !== captured)
                fail($sformatf("access starting %t, P%0d {PA,PB,D_L}", start, phase),
                     $sformatf("%b_%b_%h", PA, PB, D_L),
                     $sformatf("%b_%b_%h", captured[23:20], captured[19:16], captured[15:0]));

            if (phase == 0 && read)
                expected_q = expected_word[address];
            if (phase == 1 && write)
                expected_word[address] = data;
            if (Q !== expected_q)
                fail($sformatf("access starting %t, P%0d Q", start, phase), $sformatf("%h", Q),
                     $sformatf("%h", expected_q));
        end
    endtask

    // Release time of one of four points a quarter period apart, the first two while CLK4 is high
    function automatic realtime release_offset(input int point);
        release_offset = (point + 0.5) * PERIOD / 4;
    endfunction

    // Release RST_N and follow the controller to its first P0
    // The synchroniser's first stage samples on the falling edge, so a release while CLK4 is
    // high starts P0 at the second rising edge after it, and a release while low at the third.
    task automatic release_reset(input realtime edge_time, input int point,
                                 output realtime first_start);
        realtime release_time;
        int      edges;
        release_time = edge_time + release_offset(point);
        wait_until(release_time);
        RST_N = 1'b1;
        edges = (CLK4 === 1'b1) ? 2 : 3;
        first_start = edge_time + edges * PERIOD;
        releases++;

        // Check that the counter stays parked until the first P0
        wait_until(release_time + SETTLE);
        check_parked("just after the release");
        for (realtime moment = edge_time + HIGH_TIME; moment < first_start; moment += HIGH_TIME)
            if (moment > release_time) begin
                wait_until(moment + SETTLE);
                check_parked($sformatf("CLK4 edge at %t after the release at %t", moment,
                                       release_time));
            end

        // Check that P0 starts at the expected rising edge
        wait_until(first_start + SETTLE);
        if ({PRE_B, WLEN} !== 2'b11)
            fail($sformatf("rising edge %0d after the release at %t, {PRE_B,WLEN}", edges,
                           release_time),
                 $sformatf("%b", {PRE_B, WLEN}), "11 (P0)");
    endtask

    task automatic announce(input string what, input int point);
        $display("reset_tb: %s, release %.3f ns after a rising edge", what, release_offset(point));
    endtask

    task automatic assert_reset(input realtime moment);
        wait_until(moment);
        RST_N = 1'b0;
        #(SETTLE);
        check_parked("just after RST_N fell");
        check_cleared("just after RST_N fell");
    endtask

    initial begin
        realtime start, edge_time;
        $timeformat(-9, 3, " ns", 0);

        // Leave the inputs unknown until just over a period before the release
        announce("reset from power-up with unknown inputs", 0);
        assert_reset(1.0);
        repeat (2) @(posedge CLK4);
        drive({1'b1, 4'd5, 16'h3c5a});
        @(posedge CLK4);
        release_reset($realtime, 0, start);
        access(start, 1'b1, 4'd5, 16'h3c5a, {1'b0, 4'd5, 16'h0000}, 4);
        start += ACCESS;
        access(start, 1'b0, 4'd5, 16'h0000, {1'b1, 4'd12, 16'ha5a5}, 4);
        start += ACCESS;

        // Word 12 is left half written, so it is not read again
        announce("reset in P1 of a write", 1);
        access(start, 1'b1, 4'd12, 16'ha5a5, {1'b0, 4'd5, 16'hffff}, 1);
        assert_reset(start + PERIOD + 2.0);
        expected_word[12] = 'x;
        repeat (2) @(posedge CLK4);
        release_reset($realtime, 1, start);
        access(start, 1'b0, 4'd5, 16'hffff, {1'b1, 4'd3, 16'h0ff0}, 4);
        start += ACCESS;
        access(start, 1'b1, 4'd3, 16'h0ff0, {1'b0, 4'd3, 16'h1111}, 4);
        start += ACCESS;

        announce("reset in P0 of a read before SAEN", 2);
        access(start, 1'b0, 4'd3, 16'h1111, {1'b0, 4'd3, 16'h2222}, 0);
        assert_reset(start + 0.3);
        repeat (2) @(posedge CLK4);
        release_reset($realtime, 2, start);
        access(start, 1'b0, 4'd3, 16'h2222, {1'b1, 4'd10, 16'h8421}, 4);
        start += ACCESS;
        access(start, 1'b1, 4'd10, 16'h8421, {1'b0, 4'd10, 16'h0000}, 4);
        start += ACCESS;

        announce("1 ns reset in P2 with no CLK4 edge inside it", 3);
        access(start, 1'b0, 4'd10, 16'h0000, {1'b0, 4'd5, 16'h0000}, 2);
        edge_time = start + 2 * PERIOD;
        assert_reset(edge_time + release_offset(3) - 1.0);
        release_reset(edge_time, 3, start);
        access(start, 1'b0, 4'd5, 16'h0000, {1'b0, 4'd10, 16'h0000}, 4);
        start += ACCESS;
        access(start, 1'b0, 4'd10, 16'h0000, {1'b0, 4'd10, 16'h0000}, 4);

        $display("reset_tb: %0d releases, %0d failures, %0d phase-rule breaches", releases,
                 failures, model_failures);
        $display("failures = %0d", failures + model_failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish(0);
    end

endmodule
