// maysram16 array and column model

`timescale 1ns / 1ps

module macro_model #(
    // Keep the window under the input hold time, so that a phase output that follows
    // A, WE or D through logic is caught when the inputs change after the edge
    parameter real OUTPUT_WINDOW,
    parameter real SAEN_DELAY    = 0.6,
    parameter real Q_DELAY       = 0.4,
    parameter real SETTLE        = 0.001
) (
    input  logic        CLK4,
    input  logic        RST_N,
    input  logic        PRE_B,
    input  logic        WLEN,
    input  logic        RDEN,
    input  logic        RISO_B,
    input  logic        WEN,
    input  logic [3:0]  PA,
    input  logic [3:0]  PB,
    input  logic [15:0] D_L,
    output logic        SAEN,
    output logic [15:0] Q,
    output int          failures
);

    logic [15:0] row;
    logic [15:0] word [16];
    logic [15:0] sensed;

    // Decode the rows
    for (genvar index = 0; index < 16; index++) begin : decode
        assign row[index] = WLEN & PA[index % 4] & PB[index / 4];
    end

    // Write the selected word
    // An unknown write enable or row may or may not have written, so the word becomes unknown.
    for (genvar index = 0; index < 16; index++) begin : array_row
        always @(WEN or row[index] or D_L)
            if (WEN === 1'b1 && row[index] === 1'b1)
                word[index] <= D_L;
            else if (WEN !== 1'b0 && row[index] !== 1'b0)
                word[index] <= 'x;
    end

    // Fire SAEN from the dummy row
    assign #(SAEN_DELAY) SAEN = RDEN;

    // Sense the selected word
    // The sense amplifier only sees a split if its isolation is open (RISO_B low) and
    // exactly one row is on, so any other state resolves to an unknown value.
    always @(posedge SAEN)
        if (!$isunknown(row) && $countones(row) == 1 && RISO_B === 1'b0 && PRE_B === 1'b1)
            sensed <= word[row_index(row)];
        else begin
            sensed <= 'x;
            breach("SAEN fired without exactly one row on, RISO_B low and PRE_B high");
        end

    assign #(Q_DELAY) Q = sensed;

    function automatic int row_index(input logic [15:0] rows);
        row_index = 0;
        for (int index = 0; index < 16; index++)
            if (rows[index])
                row_index = index;
    endfunction

    // Rule checks

    logic        armed = 1'b0;
    realtime     last_rise = 0.0;
    int          changes [5];
    int          wordline_periods = 0;
    logic        wordline_before = 1'b0;
    logic        access_read = 1'b0;
    logic        access_write = 1'b0;
    realtime     wordline_rise = 0.0;
    realtime     write_rise = 0.0;
    realtime     select_change = -1.0;
    realtime     data_change = -1.0;
    logic [7:0]  violated = '0;

    initial
        failures = 0;

    task automatic breach(input string rule);
        failures++;
        $display("FAIL %t: %s (PRE_B=%b WLEN=%b RDEN=%b RISO_B=%b WEN=%b PA=%b PB=%b)",
                 $realtime, rule, PRE_B, WLEN, RDEN, RISO_B, WEN, PA, PB);
    endtask

    // Arm the checks at the first reset
    always @(negedge RST_N)
        armed = 1'b1;

    // Track the CLK4 rising edges
    always @(posedge CLK4) begin
        last_rise = $realtime;
        for (int index = 0; index < 5; index++)
            changes[index] = 0;
        wordline_periods <= (WLEN === 1'b1) ? wordline_periods + 1 : 0;
    end

    // Check that each phase output changes once, just after a rising edge
    // A reset forces the outputs at any time, so changes while RST_N is low are allowed.
    task automatic output_changed(input int index, input string name);
        if (!armed || RST_N !== 1'b1)
            return;
        if ($realtime - last_rise > OUTPUT_WINDOW)
            breach({name, " changed away from a CLK4 rising edge"});
        else if (changes[index] > 0)
            breach({name, " changed twice after one CLK4 rising edge"});
        changes[index]++;
    endtask

    always @(PRE_B)  output_changed(0, "PRE_B");
    always @(WLEN)   output_changed(1, "WLEN");
    always @(RDEN)   output_changed(2, "RDEN");
    always @(RISO_B) output_changed(3, "RISO_B");
    always @(WEN)    output_changed(4, "WEN");

    // Time the select and data changes against the enables that use them
    // A change at the same instant as the enable's rise counts as a change while it is high,
    // since a row or write gate would see the old value first.
    always @(posedge WLEN) wordline_rise = $realtime;
    always @(posedge WEN)  write_rise = $realtime;
    always @(PA or PB)     select_change = $realtime;
    always @(D_L)          data_change = $realtime;

    // Check the level rules once the outputs of one edge have settled
    task automatic rule(input int index, input logic broken, input string name);
        if (broken && !violated[index])
            breach(name);
        violated[index] = broken;
    endtask

    always @(posedge CLK4 or PRE_B or WLEN or RDEN or RISO_B or WEN or PA or PB or D_L) begin
        #(SETTLE);
        if (armed) begin
            if (WLEN === 1'b1 && !wordline_before) begin
                access_read = 1'b0;
                access_write = 1'b0;
            end
            wordline_before = (WLEN === 1'b1);
            if (RDEN !== 1'b0 || RISO_B !== 1'b1)
                access_read = 1'b1;
            if (WEN !== 1'b0)
                access_write = 1'b1;

            rule(0, WLEN !== 1'b0 && PRE_B !== 1'b1, "WLEN high while PRE_B is low");
            rule(1, RDEN !== 1'b0 && PRE_B !== 1'b1, "RDEN high while PRE_B is low");
            rule(2, WEN !== 1'b0 && PRE_B !== 1'b1, "WEN high while PRE_B is low");
            rule(3, $countones(row) > 1 || $isunknown(row), "more than one row on, or a row unknown");
            rule(4, RISO_B !== 1'b1 && !(WLEN === 1'b1 && RDEN === 1'b1 && WEN === 1'b0
                                         && wordline_periods == 0),
                 "RISO_B low outside P0 of a read");
            rule(5, access_read && access_write, "WEN high in a read");
            rule(6, WLEN !== 1'b0 && RST_N === 1'b1 && select_change >= wordline_rise,
                 "PA or PB changed while WLEN is high");
            rule(7, WEN !== 1'b0 && RST_N === 1'b1 && data_change >= write_rise,
                 "D_L changed while WEN is high");
        end
    end

endmodule
