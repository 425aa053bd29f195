// maysram16 timing controller

module ctrl (
    input  logic        CLK4,
    input  logic        RST_N,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        PRE_B,
    output logic        WLEN,
    output logic        RDEN,
    output logic        RISO_B,
    output logic        WEN,
    output logic [3:0]  PA,
    output logic [3:0]  PB,
    output logic [15:0] D_L
);

    localparam logic [1:0] P3 = 2'b00;
    localparam logic [1:0] P0 = 2'b01;
    localparam logic [1:0] P1 = 2'b10;
    localparam logic [1:0] P2 = 2'b11;

    logic        clk;
    logic [1:0]  phase;
    logic        pre_b_q, wlen_q, rden_q, riso_q, wen_q;
    logic        h;
    logic        open;
    logic [20:0] pin_in, pin_delayed, latched;
    logic        we_l;
    logic [3:0]  a_l;

    // Buffer the clock
    (* keep *)
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(CLK4), .X(clk));

    // Count phases
    always_ff @(posedge clk or negedge RST_N)
        if (!RST_N)
            phase <= P3;
        else
            phase <= phase + 2'd1;

    // Register the phase outputs
    always_ff @(posedge clk or negedge RST_N)
        if (!RST_N) begin
            pre_b_q <= 1'b0;
            wlen_q  <= 1'b0;
            rden_q  <= 1'b0;
            riso_q  <= 1'b0;
            wen_q   <= 1'b0;
        end else begin
            case (phase)
                P3: begin
                    pre_b_q <= 1'b1;
                    wlen_q  <= 1'b1;
                    rden_q  <= ~we_l;
                    riso_q  <= ~we_l;
                    wen_q   <= we_l;
                end
                P0: begin
                    pre_b_q <= 1'b1;
                    wlen_q  <= 1'b1;
                    riso_q  <= 1'b0;
                end
                P1: begin
                    pre_b_q <= 1'b1;
                    wlen_q  <= 1'b0;
                    rden_q  <= 1'b0;
                    riso_q  <= 1'b0;
                    wen_q   <= 1'b0;
                end
                default: begin
                    pre_b_q <= 1'b0;
                    wlen_q  <= 1'b0;
                    rden_q  <= 1'b0;
                    riso_q  <= 1'b0;
                    wen_q   <= 1'b0;
                end
            endcase
        end

    assign PRE_B  = pre_b_q;
    assign WLEN   = wlen_q;
    assign RDEN   = rden_q;
    assign WEN    = wen_q;
    assign RISO_B = ~riso_q;

    // Arm the latch close in mid P3
    always_ff @(negedge clk or negedge RST_N)
        if (!RST_N)
            h <= 1'b0;
        else
            h <= ~pre_b_q;

    // The latches open when P3 starts and close on the clock edge that ends it.
    // The clock term must stay a single gate after the clock buffer to keep the close early.
    assign open = ~pre_b_q & ~(clk & h);

    // Delay the inputs for hold
    // clkdlybuf4s50_1 is used instead of dlygate4sd3_1, whose 0.5 um HVT PMOS falls in a
    // model bin that ngspice rejects at the ss corner (negative Pclm).
    assign pin_in = {D, A, WE};

    for (genvar bit_index = 0; bit_index < 21; bit_index++) begin : hold_delay
        (* keep *)
        sky130_fd_sc_hd__clkdlybuf4s50_1 delay_cell (.A(pin_in[bit_index]), .X(pin_delayed[bit_index]));
    end

    // Latch the inputs
    always_latch
        if (!RST_N)
            latched <= '0;
        else if (open)
            latched <= pin_delayed;

    assign we_l = latched[0];
    assign a_l  = latched[4:1];
    assign D_L  = latched[20:5];

    // Predecode the address
    always_comb begin
        PA = 4'b0000;
        PB = 4'b0000;
        PA[a_l[1:0]] = 1'b1;
        PB[a_l[3:2]] = 1'b1;
    end

endmodule
