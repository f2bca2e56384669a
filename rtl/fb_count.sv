// Feedback phase counter

module fb_count #(
    parameter int GRAY_WIDTH = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  fb,
    input  logic                  q8,
    output logic [GRAY_WIDTH+1:0] phase
);

    // tspc_div16 is a ripple down-counter: each inverting TSPC stage toggles on
    // the rising edge of the stage before it. After an fb rising edge the
    // (fb, q8) levels run 11, 10, 01, 00 over the four quarters, but q8 rises
    // one stage ahead of every fb edge and both lead this counter by a
    // clock-to-Q delay. Sampled as levels beside the count, they read up to a
    // whole cycle wrong near an fb edge. The half and quarter boundaries are
    // therefore recorded in flops instead: the count parity captured on the fb
    // falling edge marks the half, and a toggle on the q8 falling edge marks
    // the quarter. Every boundary then changes exactly one flop bit, at least
    // 2 ns apart, so the whole word is Gray-like and goes through one
    // two-flop synchroniser of the same depth for every bit.

    logic [GRAY_WIDTH-1:0] count_bin;
    logic [GRAY_WIDTH-1:0] count_next;
    logic [GRAY_WIDTH-1:0] count_gray;
    logic                  half_parity;
    logic                  quarter_toggle;
    logic                  quarter_ref;

    assign count_next = count_bin + 1'b1;

    // Count fb rising edges in Gray code
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count_bin   <= '0;
            count_gray  <= '0;
            quarter_ref <= 1'b0;
        end else begin
            count_bin   <= count_next;
            count_gray  <= count_next ^ (count_next >> 1);
            quarter_ref <= quarter_toggle;
        end
    end

    // Mark the half cycle
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) half_parity <= 1'b0;
        else        half_parity <= ^count_gray;
    end

    // Mark the quarter cycles
    always_ff @(negedge q8 or negedge rst_n) begin
        if (!rst_n) quarter_toggle <= 1'b0;
        else        quarter_toggle <= ~quarter_toggle;
    end

    // Synchronise every bit at the same depth
    logic [GRAY_WIDTH+2:0] synced;
    logic [GRAY_WIDTH-1:0] gray_s;
    logic                  first_half;
    logic                  second_quarter;
    logic [GRAY_WIDTH-1:0] bin_s;

    sync2 #(.WIDTH(GRAY_WIDTH + 3)) sync_phase (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({count_gray, half_parity, quarter_toggle, quarter_ref}),
        .q     (synced)
    );

    assign gray_s         = synced[GRAY_WIDTH+2:3];
    assign first_half     = (^gray_s) ^ synced[2];
    assign second_quarter = synced[1] ^ synced[0];

    // Convert to binary and append the quarter
    for (genvar i = 0; i < GRAY_WIDTH; i++) begin : g_bin
        assign bin_s[i] = ^gray_s[GRAY_WIDTH-1:i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)          phase <= '0;
        else if (first_half) phase <= {bin_s, 1'b0, second_quarter};
        else                 phase <= {bin_s, 1'b1, ~second_quarter};
    end

endmodule
