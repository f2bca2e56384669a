// Boctide control logic

module boctide_logic #(
    parameter logic [15:0] BIAS_WAIT      = 16'd96,
    parameter logic [15:0] WAKE_WAIT      = 16'd16,
    parameter logic [7:0]  TRIM_SETTLE    = 8'd8,
    parameter logic [7:0]  BAND_SETTLE    = 8'd8,
    parameter logic [10:0] WINDOW_COARSE  = 11'd64,
    parameter logic [10:0] WINDOW_FINE    = 11'd256,
    parameter logic [10:0] WINDOW_LOCK    = 11'd128,
    parameter logic [7:0]  LOCK_TOLERANCE = 8'd2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    output logic        clk_logic,

    input  logic        fb,
    input  logic        q4,
    input  logic        q8,
    input  logic        amp_high,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    input  logic        phase_high,

    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic        bias_en,
    output logic        en,
    output logic        cp_en,
    output logic        preset,
    output logic        pfd_rst_n,
    output logic        div_rst_n,
    output logic        out_en,

    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write_enable,
    output logic [15:0] reg_read_data
);

    localparam int PHASE_WIDTH = 14;

    // Divide the reference by two
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) clk_logic <= 1'b0;
        else        clk_logic <= ~clk_logic;
    end

    // Release the reset on the logic clock
    logic [1:0] reset_sync;
    logic       rst_logic_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_logic_n = reset_sync[1];

    // Synchronise the comparators
    logic amp_high_s;
    logic vctrl_high_s;
    logic vctrl_low_s;

    sync2 #(.WIDTH(3)) sync_compare (
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .d     ({amp_high, vctrl_high, vctrl_low}),
        .q     ({amp_high_s, vctrl_high_s, vctrl_low_s})
    );

    // Capture the phase check on every reference cycle
    logic phase_error;

    phase_capture u_phase_capture (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .phase_high  (phase_high),
        .phase_error (phase_error)
    );

    // Leave q4 and the search strobe for test benches
    logic search_count_valid;
    /* verilator lint_off UNUSEDSIGNAL */
    logic unused;
    /* verilator lint_on UNUSEDSIGNAL */
    assign unused = q4 ^ search_count_valid;

    logic [PHASE_WIDTH-1:0] phase;
    logic                   standby;
    logic                   search;
    logic                   override_band;
    logic                   override_trim;
    logic [4:0]             band_forced;
    logic [3:0]             trim_forced;
    logic [15:0]            bias_wait;
    logic [15:0]            wake_wait;
    logic [7:0]             trim_settle;
    logic [7:0]             band_settle;
    logic [9:0]             window_coarse;
    logic [9:0]             window_fine;
    logic [9:0]             window_lock;
    logic [7:0]             lock_tolerance;
    logic [3:0]             state;
    logic                   trim_start;
    logic                   stop;
    logic                   trim_done;
    logic [3:0]             trim_code;
    logic                   search_start;
    logic                   decide_start;
    logic                   search_done;
    logic                   search_fail;
    logic [4:0]             search_result;
    logic [4:0]             search_band;
    logic [PHASE_WIDTH-1:0] search_count;
    logic                   tracking;
    logic                   failed;
    logic                   codes_valid;
    logic [4:0]             band_code;
    logic                   locked;
    logic                   stepped;
    logic                   step_request;
    logic                   step_up;
    logic                   search_request;
    logic [PHASE_WIDTH-1:0] lock_count;
    logic                   check_en;
    logic                   lost;
    logic                   lost_s;
    logic                   reference_lost_set;
    logic                   cp_en_request;
    logic                   out_en_lock;

    fb_count #(.GRAY_WIDTH(PHASE_WIDTH - 2)) u_fb_count (
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .fb    (fb),
        .q8    (q8),
        .phase (phase)
    );

    amp_trim u_amp_trim (
        .clk      (clk_logic),
        .rst_n    (rst_logic_n),
        .start    (trim_start),
        .stop     (stop),
        .amp_high (amp_high_s),
        .settle   (trim_settle),
        .trim     (trim_code),
        .done     (trim_done)
    );

    band_search #(.PHASE_WIDTH(PHASE_WIDTH)) u_band_search (
        .clk           (clk_logic),
        .rst_n         (rst_logic_n),
        .start         (search_start),
        .decide        (decide_start),
        .stop          (stop),
        .phase         (phase),
        .window_coarse (window_coarse),
        .window_fine   (window_fine),
        .settle        (band_settle),
        .band          (search_band),
        .done          (search_done),
        .fail          (search_fail),
        .result        (search_result),
        .count         (search_count),
        .count_valid   (search_count_valid)
    );

    lock_detect #(.PHASE_WIDTH(PHASE_WIDTH)) u_lock_detect (
        .clk            (clk_logic),
        .rst_n          (rst_logic_n),
        .enable         (tracking),
        .phase          (phase),
        .phase_error    (phase_error),
        .window         (window_lock),
        .tolerance      (lock_tolerance),
        .vctrl_high     (vctrl_high_s),
        .vctrl_low      (vctrl_low_s),
        .locked         (locked),
        .stepped        (stepped),
        .step_request   (step_request),
        .step_up        (step_up),
        .search_request (search_request),
        .count          (lock_count)
    );

    sequencer u_sequencer (
        .clk            (clk_logic),
        .ref_clk        (ref_clk),
        .rst_n          (rst_logic_n),
        .standby        (standby),
        .search         (search),
        .override_band  (override_band),
        .override_trim  (override_trim),
        .bias_wait      (bias_wait),
        .wake_wait      (wake_wait),
        .trim_done      (trim_done),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .search_result  (search_result),
        .search_band    (search_band),
        .locked             (locked),
        .phase_error        (phase_error),
        .step_request       (step_request),
        .step_up            (step_up),
        .search_request     (search_request),
        .reference_lost     (lost_s),
        .state              (state),
        .trim_start         (trim_start),
        .search_start       (search_start),
        .decide_start       (decide_start),
        .stop               (stop),
        .tracking           (tracking),
        .failed             (failed),
        .codes_valid        (codes_valid),
        .reference_lost_set (reference_lost_set),
        .band               (band_code),
        .bias_en            (bias_en),
        .en                 (en),
        .cp_en              (cp_en_request),
        .preset             (preset),
        .pfd_rst_n          (pfd_rst_n),
        .div_rst_n          (div_rst_n),
        .check_en           (check_en),
        .out_en             (out_en_lock)
    );

    // Watch the reference from fb while tracking, and from q8 while locked
    reference_check u_reference_check (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .q8      (q8),
        .enable  (check_en),
        .locked  (out_en_lock),
        .lost    (lost)
    );

    sync2 sync_lost (
        .clk   (clk_logic),
        .rst_n (rst_logic_n),
        .d     (lost),
        .q     (lost_s)
    );

    // Cut the pump and the output clock at once when the reference stops, since
    // the registers that drive them are clocked by the reference
    assign cp_en  = cp_en_request && !lost;
    assign out_en = out_en_lock && !lost;

    regs #(
        .BIAS_WAIT      (BIAS_WAIT),
        .WAKE_WAIT      (WAKE_WAIT),
        .TRIM_SETTLE    (TRIM_SETTLE),
        .BAND_SETTLE    (BAND_SETTLE),
        .WINDOW_COARSE  (WINDOW_COARSE),
        .WINDOW_FINE    (WINDOW_FINE),
        .WINDOW_LOCK    (WINDOW_LOCK),
        .LOCK_TOLERANCE (LOCK_TOLERANCE)
    ) u_regs (
        .clk                (clk_logic),
        .rst_n              (rst_logic_n),
        .address            (reg_address),
        .write_data         (reg_write_data),
        .write_enable       (reg_write_enable),
        .read_data          (reg_read_data),
        .standby            (standby),
        .search             (search),
        .override_band      (override_band),
        .override_trim      (override_trim),
        .band_forced        (band_forced),
        .trim_forced        (trim_forced),
        .bias_wait          (bias_wait),
        .wake_wait          (wake_wait),
        .trim_settle        (trim_settle),
        .band_settle        (band_settle),
        .window_coarse      (window_coarse),
        .window_fine        (window_fine),
        .window_lock        (window_lock),
        .lock_tolerance     (lock_tolerance),
        .state              (state),
        .locked             (locked),
        .failed             (failed),
        .codes_valid        (codes_valid),
        .stepped            (stepped),
        .reference_lost_set (reference_lost_set),
        .amp_high           (amp_high_s),
        .vctrl_high         (vctrl_high_s),
        .vctrl_low          (vctrl_low_s),
        .band               (band),
        .trim               (trim),
        .search_count       (search_count),
        .lock_count         (lock_count)
    );

    // Apply the overrides
    assign band = override_band ? band_forced : band_code;
    assign trim = override_trim ? trim_forced : trim_code;

endmodule
