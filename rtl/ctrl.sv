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
    logic        release_meta, run;
    logic [1:0]  phase;
    logic        pre_b_q, wlen_q, rden_q, riso_q, wen_q;
    logic        capture, started, load;
    logic        we_q;
    logic [3:0]  pa_next, pb_next, pa_q, pb_q;
    logic [15:0] d_q;

    // Buffer the clock
    (* keep *)
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(CLK4), .X(clk));

    // Synchronise the reset release
    // The first stage samples on the falling edge, so the second releases run at a rising
    // edge half a period later and the first P0 follows on the next rising edge, the second or
    // third after RST_N rises.
    always_ff @(negedge clk or negedge RST_N)
        if (!RST_N)
            release_meta <= 1'b0;
        else
            release_meta <= 1'b1;

    always_ff @(posedge clk or negedge RST_N)
        if (!RST_N)
            run <= 1'b0;
        else
            run <= release_meta;

    // Count phases
    always_ff @(posedge clk or negedge run)
        if (!run)
            phase <= P3;
        else
            phase <= phase + 2'd1;

    // Register the phase outputs
    always_ff @(posedge clk or negedge run)
        if (!run) begin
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
                    rden_q  <= ~we_q;
                    riso_q  <= ~we_q;
                    wen_q   <= we_q;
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

    // Enable the input capture from mid P2 to mid P3
    // Both enable terms come from falling-edge flip-flops, so the select lines have a whole
    // period to settle before the falling edge that samples them.
    always_ff @(negedge clk or negedge run)
        if (!run)
            capture <= 1'b0;
        else
            capture <= (phase == P2);

    // Capture the first access after reset at the falling edge before the first P0
    always_ff @(negedge clk or negedge run)
        if (!run)
            started <= 1'b0;
        else
            started <= 1'b1;

    assign load = capture | ~started;

    // Predecode the address
    always_comb begin
        pa_next = 4'b0000;
        pb_next = 4'b0000;
        pa_next[A[1:0]] = 1'b1;
        pb_next[A[3:2]] = 1'b1;
    end

    // Capture A, WE and D in mid P3
    always_ff @(negedge clk or negedge run)
        if (!run) begin
            we_q <= 1'b0;
            pa_q <= 4'b0000;
            pb_q <= 4'b0000;
            d_q  <= 16'h0000;
        end else if (load) begin
            we_q <= WE;
            pa_q <= pa_next;
            pb_q <= pb_next;
            d_q  <= D;
        end

    assign PA  = pa_q;
    assign PB  = pb_q;
    assign D_L = d_q;

endmodule
