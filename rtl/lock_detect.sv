// Lock detector and vctrl monitor

module lock_detect #(
    parameter int PHASE_WIDTH   = 14,
    parameter int GOOD_WINDOWS  = 4,
    parameter int BAD_WINDOWS   = 2,
    parameter int OUT_WINDOWS   = 2,
    parameter int ACQUIRE_LIMIT = 16
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [PHASE_WIDTH-1:0] phase,
    input  logic [9:0]             window,
    input  logic [7:0]             tolerance,
    input  logic                   vctrl_high,
    input  logic                   vctrl_low,
    output logic                   locked,
    output logic                   stepped,
    output logic                   step_request,
    output logic                   step_up,
    output logic                   search_request,
    output logic [PHASE_WIDTH-1:0] count
);

    logic [9:0]             window_left;
    logic [PHASE_WIDTH-1:0] phase_start;
    logic [PHASE_WIDTH-1:0] target;
    logic [PHASE_WIDTH:0]   offset;
    logic [PHASE_WIDTH:0]   error;
    logic [PHASE_WIDTH-1:0] measured;
    logic                   window_end;
    logic                   good;
    logic                   outside;
    logic [2:0]             good_run;
    logic [1:0]             bad_run;
    logic [1:0]             outside_run;
    logic [4:0]             acquire_run;

    assign target     = PHASE_WIDTH'({window, 3'b000});
    assign measured   = phase - phase_start;
    assign offset     = {1'b0, measured} - {1'b0, target};
    assign error      = offset[PHASE_WIDTH] ? -offset : offset;
    assign good       = error <= {{(PHASE_WIDTH - 7){1'b0}}, tolerance};
    assign outside    = vctrl_high || vctrl_low;
    assign window_end = enable && window_left == 10'd1;

    // Time the windows
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_left <= '0;
            phase_start <= '0;
            count       <= '0;
        end else if (!enable || window_left <= 10'd1) begin
            window_left <= window;
            phase_start <= phase;
            if (window_end) count <= measured;
        end else begin
            window_left <= window_left - 1'b1;
        end
    end

    // Judge each window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked         <= 1'b0;
            stepped        <= 1'b0;
            step_request   <= 1'b0;
            step_up        <= 1'b0;
            search_request <= 1'b0;
            good_run       <= '0;
            bad_run        <= '0;
            outside_run    <= '0;
            acquire_run    <= '0;
        end else begin
            step_request   <= 1'b0;
            search_request <= 1'b0;

            if (!enable) begin
                locked      <= 1'b0;
                good_run    <= '0;
                bad_run     <= '0;
                outside_run <= '0;
                acquire_run <= '0;
            end else if (window_end) begin

                // Re-centre the band once, then search again
                if (outside && outside_run == 2'(OUT_WINDOWS - 1)) begin
                    if (stepped) begin
                        search_request <= 1'b1;
                        stepped        <= 1'b0;
                    end else begin
                        step_request <= 1'b1;
                        step_up      <= vctrl_low;
                        stepped      <= 1'b1;
                    end
                    locked      <= 1'b0;
                    good_run    <= '0;
                    bad_run     <= '0;
                    outside_run <= '0;
                    acquire_run <= '0;

                // Hold lock until enough bad windows
                end else if (locked) begin
                    outside_run <= outside ? outside_run + 1'b1 : '0;
                    if (good) begin
                        bad_run <= '0;
                    end else if (bad_run == 2'(BAD_WINDOWS - 1)) begin
                        locked   <= 1'b0;
                        bad_run  <= '0;
                        good_run <= '0;
                    end else begin
                        bad_run <= bad_run + 1'b1;
                    end

                // Acquire, and search again if lock never comes
                end else begin
                    outside_run <= outside ? outside_run + 1'b1 : '0;
                    if (good && good_run == 3'(GOOD_WINDOWS - 1)) begin
                        locked      <= 1'b1;
                        stepped     <= 1'b0;
                        good_run    <= '0;
                        acquire_run <= '0;
                    end else if (good) begin
                        good_run <= good_run + 1'b1;
                    end else if (acquire_run == 5'(ACQUIRE_LIMIT - 1)) begin
                        search_request <= 1'b1;
                        stepped        <= 1'b0;
                        good_run       <= '0;
                        acquire_run    <= '0;
                    end else begin
                        good_run    <= '0;
                        acquire_run <= acquire_run + 1'b1;
                    end
                end
            end
        end
    end

endmodule
