// Band search and decision

module band_search #(
    parameter int PHASE_WIDTH = 14
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic                   decide,
    input  logic                   stop,
    input  logic [PHASE_WIDTH-1:0] phase,
    input  logic [9:0]             window_coarse,
    input  logic [9:0]             window_fine,
    input  logic [7:0]             settle,
    output logic [4:0]             band,
    output logic                   done,
    output logic                   fail,
    output logic [4:0]             result,
    output logic [PHASE_WIDTH-1:0] count,
    output logic                   count_valid
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        MEASURE,
        DECIDE_BIT,
        DECIDE_CENTRE,
        DECIDE_PAIR
    } state_t;

    state_t                 state;
    logic [2:0]             bit_index;
    logic                   fine;
    logic                   pair_step;
    logic [4:0]             code;
    logic [4:0]             next_band;
    logic [7:0]             settle_left;
    logic [9:0]             window_left;
    logic [PHASE_WIDTH-1:0] phase_start;
    logic [PHASE_WIDTH-1:0] count_last;
    logic [PHASE_WIDTH-1:0] count_centre;
    logic [PHASE_WIDTH-1:0] count_low;
    logic [PHASE_WIDTH-1:0] count_high;
    logic [PHASE_WIDTH-1:0] target;
    logic [9:0]             window;
    logic [PHASE_WIDTH:0]   offset_low;
    logic [PHASE_WIDTH:0]   offset_high;
    logic [PHASE_WIDTH:0]   error_low;
    logic [PHASE_WIDTH:0]   error_high;

    // Expect one fb cycle a reference cycle, two a logic cycle, in quarters
    assign window = fine ? window_fine : window_coarse;
    assign target = PHASE_WIDTH'({window, 3'b000});

    // Keep the bit while fb is at or above the target, and try the next one
    assign next_band = (count_last >= target ? band : code) | (5'd1 << (bit_index - 1'b1));

    // Order the nearest-of-two pair by code
    assign count_low   = band == code ? count_last : count_centre;
    assign count_high  = band == code ? count_centre : count_last;
    assign offset_low  = {1'b0, count_low} - {1'b0, target};
    assign offset_high = {1'b0, count_high} - {1'b0, target};
    assign error_low   = offset_low[PHASE_WIDTH] ? -offset_low : offset_low;
    assign error_high  = offset_high[PHASE_WIDTH] ? -offset_high : offset_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            bit_index    <= '0;
            fine         <= 1'b0;
            pair_step    <= 1'b0;
            code         <= '0;
            band         <= 5'd16;
            settle_left  <= '0;
            window_left  <= '0;
            phase_start  <= '0;
            count_last   <= '0;
            count_centre <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            result       <= 5'd16;
            count        <= '0;
            count_valid  <= 1'b0;
        end else begin
            done        <= 1'b0;
            count_valid <= 1'b0;

            // Stop at once for standby
            if (stop) begin
                fine      <= 1'b0;
                pair_step <= 1'b0;
                state     <= IDLE;

            // Search the upper four bits from the middle band with coarse windows
            end else if (start) begin
                code        <= '0;
                bit_index   <= 3'd4;
                fine        <= 1'b0;
                pair_step   <= 1'b0;
                band        <= 5'd16;
                settle_left <= settle;
                fail        <= 1'b0;
                state       <= SETTLE;

            // Decide the last bit at the search's centre band with fine windows
            end else if (decide) begin
                fine        <= 1'b1;
                pair_step   <= 1'b0;
                band        <= result;
                settle_left <= settle;
                fail        <= 1'b0;
                state       <= SETTLE;

            end else case (state)
                IDLE: ;

                // Wait for the oscillator after a band or trim change
                SETTLE: begin
                    if (settle_left != 0) begin
                        settle_left <= settle_left - 1'b1;
                    end else begin
                        phase_start <= phase;
                        window_left <= window;
                        state       <= MEASURE;
                    end
                end

                // Count fb over the window
                MEASURE: begin
                    if (window_left > 10'd1) begin
                        window_left <= window_left - 1'b1;
                    end else begin
                        count_last  <= phase - phase_start;
                        count       <= phase - phase_start;
                        count_valid <= 1'b1;
                        if (!fine)          state <= DECIDE_BIT;
                        else if (pair_step) state <= DECIDE_PAIR;
                        else                state <= DECIDE_CENTRE;
                    end
                end

                // Give the centre band when the second bit is decided
                DECIDE_BIT: begin
                    if (count_last >= target) code <= band;
                    if (bit_index == 3'd1) begin
                        result <= next_band;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end else begin
                        band        <= next_band;
                        bit_index   <= bit_index - 1'b1;
                        settle_left <= settle;
                        state       <= SETTLE;
                    end
                end

                // Pick the neighbour towards the target, or fail past either end
                DECIDE_CENTRE: begin
                    count_centre <= count_last;
                    if (count_last >= target && band == 5'd31) begin
                        result <= band;
                        fail   <= count_last > target;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end else if (count_last < target && band == 5'd0) begin
                        result <= band;
                        fail   <= 1'b1;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end else begin
                        code        <= count_last >= target ? band : band - 1'b1;
                        band        <= count_last >= target ? band + 1'b1 : band - 1'b1;
                        pair_step   <= 1'b1;
                        settle_left <= settle;
                        state       <= SETTLE;
                    end
                end

                // Take the nearer of the codes either side of the target, or fail below band 0
                DECIDE_PAIR: begin
                    if (code == 5'd0 && offset_low[PHASE_WIDTH]) begin
                        fail   <= 1'b1;
                        result <= code;
                    end else if (error_low <= error_high) begin
                        result <= code;
                    end else begin
                        result <= code + 1'b1;
                    end
                    pair_step <= 1'b0;
                    done      <= 1'b1;
                    state     <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
