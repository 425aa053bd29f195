// Controller and array model under test

    ctrl dut (
        .CLK4(CLK4), .RST_N(RST_N), .WE(WE), .A(A), .D(D),
        .PRE_B(PRE_B), .WLEN(WLEN), .RDEN(RDEN), .RISO_B(RISO_B), .WEN(WEN),
        .PA(PA), .PB(PB), .D_L(D_L)
    );

    macro_model #(.OUTPUT_WINDOW(HOLD / 2)) model (
        .CLK4(CLK4), .RST_N(RST_N),
        .PRE_B(PRE_B), .WLEN(WLEN), .RDEN(RDEN), .RISO_B(RISO_B), .WEN(WEN),
        .PA(PA), .PB(PB), .D_L(D_L),
        .SAEN(SAEN), .Q(Q), .failures(model_failures)
    );

    // Run CLK4 at 200 MHz
    always #(PERIOD / 2) CLK4 = ~CLK4;

    // End a run that hangs
    initial begin
        repeat (MAX_CYCLES) @(posedge CLK4);
        $display("%m: timeout after %0d CLK4 cycles", MAX_CYCLES);
        $finish(0);
    end
