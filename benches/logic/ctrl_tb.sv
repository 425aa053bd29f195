// maysram16 controller testbench

`timescale 1ns / 1ps

module ctrl_tb #(
    parameter real SETUP,
    parameter real HOLD
);

    localparam real PERIOD = 5.0;
    localparam real ACCESS = 4 * PERIOD;
    localparam real RELEASE = PERIOD / 4;
    localparam real SAMPLE = 4.0;
    localparam int  MAX_CYCLES = 4000;

    logic        CLK4 = 1'b0;
    logic        RST_N = 1'b1;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire         PRE_B, WLEN, RDEN, RISO_B, WEN, SAEN;
    wire  [3:0]  PA, PB;
    wire  [15:0] D_L, Q;
    int          model_failures;

    int          failures = 0;
    int          accesses = 0;
    int          checked = 0;
    logic [15:0] expected_word [16];
    logic [15:0] expected_q = 'x;
    bit          window_inputs = 1'b0;
    int          seed = 16;
    realtime     next_start;
    realtime     pending_start [$];
    logic [20:0] pending_access [$];
    event        issued;

    `include "harness.svh"

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    task automatic fail(input realtime start, input string what, input string seen,
                        input string wanted);
        failures++;
        $display("FAIL %t: access starting %t, %s is %s, expected %s", $realtime, start, what,
                 seen, wanted);
    endtask

    // Check one access phase by phase
    task automatic check_access(input realtime start, input logic write,
                                input logic [3:0] address, input logic [15:0] data);
        logic read;
        logic [4:0] phase_outputs, expected_outputs;
        read = !write;
        for (int phase = 0; phase < 4; phase++) begin
            wait_until(start + phase * PERIOD + SAMPLE);

            phase_outputs = {PRE_B, WLEN, RDEN, RISO_B, WEN};
            expected_outputs = {phase != 3, phase < 2, read && phase < 2,
                                !(read && phase == 0), write && phase < 2};
            if (phase_outputs !== expected_outputs)
                fail(start, $sformatf("P%0d {PRE_B,WLEN,RDEN,RISO_B,WEN}", phase),
                     $sformatf("%b", phase_outputs), $sformatf("%b", expected_outputs));

            // Check the captured inputs up to their next capture in mid P3
            if (phase < 3) begin
                if (PA !== 4'b0001 << address[1:0])
                    fail(start, $sformatf("P%0d PA", phase), $sformatf("%b", PA),
                         $sformatf("%b", 4'b0001 << address[1:0]));
                if (PB !== 4'b0001 << address[3:2])
                    fail(start, $sformatf("P%0d PB", phase), $sformatf("%b", PB),
                         $sformatf("%b", 4'b0001 << address[3:2]));
                if (D_L !== data)
                    fail(start, $sformatf("P%0d D_L", phase), $sformatf("%h", D_L),
                         $sformatf("%h", data));
            end

            // Check Q, which changes only in P0 of a read
            if (phase == 0 && read)
                expected_q = expected_word[address];
            if (phase == 1 && write)
                expected_word[address] = data;
            if (Q !== expected_q)
                fail(start, $sformatf("P%0d Q, word %0d", phase, address), $sformatf("%h", Q),
                     $sformatf("%h", expected_q));
        end
        checked++;
    endtask

    // Drive the inputs of the next access
    // Inputs change one hold time after the previous access's edge. With window_inputs
    // set they carry the complement until exactly one setup time before their own edge.
    // The kit's cell models carry no delay here, so this checks which edge captures the
    // inputs, not the setup and hold margins of the gates.
    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        realtime start;
        start = next_start;
        next_start += ACCESS;
        accesses++;

        wait_until(start - ACCESS + HOLD);
        if (window_inputs) begin
            WE = !write;
            A = ~address;
            D = ~data;
            wait_until(start - SETUP);
        end
        WE = write;
        A = address;
        D = data;

        pending_start.push_back(start);
        pending_access.push_back({write, address, data});
        -> issued;
    endtask

    // Check the accesses in the order they were issued
    initial begin
        realtime start;
        logic [20:0] issued_access;
        forever begin
            if (pending_start.size() == 0)
                @(issued);
            start = pending_start.pop_front();
            issued_access = pending_access.pop_front();
            check_access(start, issued_access[20], issued_access[19:16], issued_access[15:0]);
        end
    end

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        access(1'b1, address, data);
    endtask

    // Read with known but unrelated write data on D
    task automatic read_word(input logic [3:0] address);
        access(1'b0, address, {address, ~address, address, ~address});
    endtask

    function automatic logic [15:0] checkerboard(input int address, input logic inverse);
        checkerboard = ((address % 2 == 1) ^ inverse) ? 16'h5555 : 16'haaaa;
    endfunction

    // Write a pattern to every word and read it back
    task automatic pattern(input logic inverse);
        for (int address = 0; address < 16; address++)
            write_word(address, checkerboard(address, inverse));
        for (int address = 0; address < 16; address++)
            read_word(address);
    endtask

    // Run one March element over every word
    // Each read expects the word that the previous element wrote.
    task automatic march_element(input bit down, input bit read, input bit write,
                                 input bit value);
        int address;
        for (int step = 0; step < 16; step++) begin
            address = down ? 15 - step : step;
            if (read)
                read_word(address);
            if (write)
                write_word(address, {16{value}});
        end
    endtask

    task automatic march_c_minus();
        march_element(0, 0, 1, 0);
        march_element(0, 1, 1, 1);
        march_element(0, 1, 1, 0);
        march_element(1, 1, 1, 1);
        march_element(1, 1, 1, 0);
        march_element(1, 1, 0, 0);
    endtask

    // Alternate reads and writes of one word in consecutive accesses
    task automatic back_to_back(input logic [3:0] address);
        write_word(address, 16'h1234);
        read_word(address);
        write_word(address, 16'hedcb);
        read_word(address);
        read_word(address);
        write_word(address, 16'h0f0f);
        write_word(address, 16'hf0f0);
        read_word(address);
        write_word(address, 16'hffff);
        read_word(address);
        write_word(address, 16'h0000);
        read_word(address);
    endtask

    // Mix reads and writes over random words
    task automatic random_accesses(input int count);
        logic [3:0] address;
        for (int index = 0; index < count; index++) begin
            address = $random(seed);
            if ($random(seed) & 1)
                write_word(address, $random(seed));
            else
                read_word(address);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("ctrl_tb: input setup %.3f ns, hold %.3f ns", SETUP, HOLD);

        // Refuse a setup time that puts the windowed input change on the capturing edge
        // The falling edge in mid P3 captures the inputs, and with no gate delays the order
        // of two events at one instant is arbitrary.
        if (SETUP <= PERIOD / 2) begin
            failures++;
            $display("FAIL %t: input setup %.3f ns does not reach the falling edge in mid P3",
                     $realtime, SETUP);
        end

        // Reset, then release while CLK4 is high, so the first P0 starts at the second rising edge
        #1.0 RST_N = 1'b0;
        repeat (3) @(posedge CLK4);
        next_start = $realtime + 2 * PERIOD;
        #(RELEASE) RST_N = 1'b1;

        $display("ctrl_tb: checkerboard, inputs launched one hold time after the edge");
        pattern(1'b0);
        $display("ctrl_tb: inverse checkerboard");
        pattern(1'b1);

        $display("ctrl_tb: March C-, inputs valid from exactly setup to exactly hold");
        window_inputs = 1'b1;
        march_c_minus();

        $display("ctrl_tb: back-to-back reads and writes of one word, both input timings");
        back_to_back(4'd9);
        window_inputs = 1'b0;
        back_to_back(4'd6);

        $display("ctrl_tb: random reads and writes");
        random_accesses(64);

        // Let the last access finish
        wait_until(next_start + PERIOD);
        if (checked != accesses) begin
            failures++;
            $display("FAIL %t: %0d of %0d accesses checked", $realtime, checked, accesses);
        end
        $display("ctrl_tb: %0d accesses checked, %0d bench failures, %0d phase-rule breaches",
                 checked, failures, model_failures);
        $display("failures = %0d", failures + model_failures);
        $finish(0);
    end

endmodule
