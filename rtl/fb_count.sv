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

    // tspc_div16 counts down by ripple, so after an fb rising edge the (fb, q8)
    // levels run 11, 10, 01, 00 over the four quarters. q8 moves one stage
    // ahead of each fb edge and both lead the count, so levels sampled beside
    // the count can read up to a cycle wrong. The boundaries are kept in flops
    // instead: the count parity taken on the fb falling edge marks the half,
    // and a toggle on the q8 falling edge marks the quarter. Each boundary then
    // changes one bit, a quarter cycle apart, and every bit passes the same
    // synchroniser. quarter_ref is fixed after the first fb edge that follows
    // a divider reset, and that edge comes about 2 ns from a logic clock edge.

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
