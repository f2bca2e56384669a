// Lock detector and vctrl monitor

module lock_detect #(
    parameter int PHASE_WIDTH   = 14,
    parameter int OUT_WINDOWS   = 2,
    parameter int ACQUIRE_LIMIT = 16
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [PHASE_WIDTH-1:0] phase,
    input  logic                   phase_error,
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

    logic [9:0]             lock_left;
    logic [9:0]             monitor_left;
    logic [PHASE_WIDTH-1:0] phase_start;
    logic [PHASE_WIDTH-1:0] target;
    logic [PHASE_WIDTH:0]   offset;
    logic [PHASE_WIDTH:0]   error;
    logic [PHASE_WIDTH-1:0] measured;
    logic                   lock_end;
    logic                   monitor_end;
    logic                   recentre;
    logic                   good;
    logic                   outside;
    logic [1:0]             outside_run;
    logic [4:0]             acquire_run;

    assign target      = PHASE_WIDTH'({window, 3'b000});
    assign measured    = phase - phase_start;
    assign offset      = {1'b0, measured} - {1'b0, target};
    assign error       = offset[PHASE_WIDTH] ? -offset : offset;
    assign good        = error <= {{(PHASE_WIDTH - 7){1'b0}}, tolerance};
    assign outside     = vctrl_high || vctrl_low;
    assign lock_end    = enable && !phase_error && lock_left == 10'd1;
    assign monitor_end = enable && monitor_left == 10'd1;
    assign recentre    = monitor_end && outside && outside_run == 2'(OUT_WINDOWS - 1);

    // Time the lock window, restarting it at every phase error and band step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock_left   <= '0;
            phase_start <= '0;
            count       <= '0;
        end else if (!enable || phase_error || recentre || lock_left <= 10'd1) begin
            lock_left   <= window;
            phase_start <= phase;
            if (lock_end) count <= measured;
        end else begin
            lock_left <= lock_left - 1'b1;
        end
    end

    // Time the monitor windows, which run on through phase errors
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                                monitor_left <= '0;
        else if (!enable || monitor_left <= 10'd1) monitor_left <= window;
        else                                       monitor_left <= monitor_left - 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked         <= 1'b0;
            stepped        <= 1'b0;
            step_request   <= 1'b0;
            step_up        <= 1'b0;
            search_request <= 1'b0;
            outside_run    <= '0;
            acquire_run    <= '0;
        end else begin
            step_request   <= 1'b0;
            search_request <= 1'b0;

            if (!enable) begin
                locked      <= 1'b0;
                outside_run <= '0;
                acquire_run <= '0;
            end else begin

                // Drop lock at a phase error or a bad count, claim it after a clean window
                if (phase_error) begin
                    locked <= 1'b0;
                end else if (lock_end) begin
                    locked <= good;
                    if (good) stepped <= 1'b0;
                end

                // Re-centre the band once, then search again
                if (recentre) begin
                    if (stepped) begin
                        search_request <= 1'b1;
                        stepped        <= 1'b0;
                    end else begin
                        step_request <= 1'b1;
                        step_up      <= vctrl_low;
                        stepped      <= 1'b1;
                    end
                    locked      <= 1'b0;
                    outside_run <= '0;
                    acquire_run <= '0;

                // Search again if lock never comes
                end else if (monitor_end) begin
                    outside_run <= outside ? outside_run + 1'b1 : '0;
                    if (locked) begin
                        acquire_run <= '0;
                    end else if (acquire_run == 5'(ACQUIRE_LIMIT - 1)) begin
                        search_request <= 1'b1;
                        stepped        <= 1'b0;
                        acquire_run    <= '0;
                    end else begin
                        acquire_run <= acquire_run + 1'b1;
                    end
                end
            end
        end
    end

endmodule
