// Start-up and standby sequencer

module sequencer (
    input  logic        clk,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        search,
    input  logic        override_band,
    input  logic        override_trim,
    input  logic [15:0] bias_wait,
    input  logic [15:0] wake_wait,
    input  logic        trim_done,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [4:0]  search_result,
    input  logic [4:0]  search_band,
    input  logic        locked,
    input  logic        phase_error,
    input  logic        step_request,
    input  logic        step_up,
    input  logic        search_request,
    input  logic        reference_lost,
    output logic [3:0]  state,
    output logic        trim_start,
    output logic        search_start,
    output logic        decide_start,
    output logic        stop,
    output logic        tracking,
    output logic        failed,
    output logic        codes_valid,
    output logic        reference_lost_set,
    output logic [4:0]  band,
    output logic        bias_en,
    output logic        en,
    output logic        cp_en,
    output logic        preset,
    output logic        pfd_rst_n,
    output logic        div_rst_n,
    output logic        check_en,
    output logic        out_en
);

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] TRIM      = 4'd2;
    localparam logic [3:0] SEARCH    = 4'd3;
    localparam logic [3:0] RETRIM    = 4'd4;
    localparam logic [3:0] RELEASE   = 4'd5;
    localparam logic [3:0] TRACK     = 4'd6;
    localparam logic [3:0] FAIL      = 4'd7;
    localparam logic [3:0] STANDBY   = 4'd8;
    localparam logic [3:0] WAKE      = 4'd9;
    localparam logic [3:0] DECIDE    = 4'd10;

    logic [15:0] wait_left;
    logic [4:0]  band_code;
    logic        started;
    logic [6:0]  request;
    logic        check_request;

    assign tracking           = state == TRACK;
    assign failed             = state == FAIL;
    assign stop               = standby || state == STANDBY;
    assign reference_lost_set = tracking && reference_lost;

    // Sequence the states
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            wait_left    <= '0;
            band_code    <= 5'd16;
            started      <= 1'b0;
            trim_start   <= 1'b0;
            search_start <= 1'b0;
            decide_start <= 1'b0;
            codes_valid  <= 1'b0;
        end else begin
            trim_start   <= 1'b0;
            search_start <= 1'b0;
            decide_start <= 1'b0;
            started      <= 1'b1;

            if (standby && state != STANDBY) begin
                state <= STANDBY;
            end else begin
                case (state)
                    OFF: begin
                        wait_left <= bias_wait;
                        state     <= BIAS;
                    end

                    BIAS: begin
                        if (wait_left != 0) begin
                            wait_left <= wait_left - 1'b1;
                        end else begin
                            trim_start  <= !override_trim;
                            started     <= 1'b0;
                            codes_valid <= 1'b0;
                            state       <= TRIM;
                        end
                    end

                    // Trim at the middle band
                    TRIM: begin
                        if (override_trim || (started && trim_done)) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                            state        <= SEARCH;
                        end
                    end

                    // Search the upper bits, or take the forced band
                    SEARCH: begin
                        if (override_band || (started && search_done)) begin
                            if (!override_band) band_code <= search_result;
                            trim_start <= !override_trim;
                            started    <= 1'b0;
                            state      <= RETRIM;
                        end
                    end

                    // Trim again at the centre band
                    RETRIM: begin
                        if (override_trim || (started && trim_done)) begin
                            decide_start <= !override_band;
                            codes_valid  <= override_band;
                            started      <= 1'b0;
                            state        <= override_band ? RELEASE : DECIDE;
                        end
                    end

                    // Decide the last bit at the kept trim
                    DECIDE: begin
                        if (override_band) begin
                            codes_valid <= 1'b1;
                            state       <= RELEASE;
                        end else if (started && search_done) begin
                            band_code   <= search_result;
                            codes_valid <= !search_fail;
                            state       <= search_fail ? FAIL : RELEASE;
                        end
                    end

                    RELEASE: state <= TRACK;

                    // Track, and wake again when the reference returns after a loss
                    TRACK: begin
                        if (reference_lost) begin
                            wait_left <= wake_wait;
                            state     <= WAKE;
                        end else if (search || search_request) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                            codes_valid  <= 1'b0;
                            state        <= SEARCH;
                        end else if (step_request) begin
                            if (step_up && band_code != 5'd31) begin
                                band_code <= band_code + 1'b1;
                            end else if (!step_up && band_code != 5'd0) begin
                                band_code <= band_code - 1'b1;
                            end else begin
                                search_start <= !override_band;
                                started      <= 1'b0;
                                codes_valid  <= 1'b0;
                                state        <= SEARCH;
                            end
                        end
                    end

                    FAIL: begin
                        if (search) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                            state        <= SEARCH;
                        end
                    end

                    // Keep the codes and wake without a search when they are valid.
                    // The bias block stays on, so the wake waits for the amplitude alone.
                    STANDBY: begin
                        wait_left <= codes_valid ? wake_wait : bias_wait;
                        if (!standby) state <= codes_valid ? WAKE : BIAS;
                    end

                    // Hold the release until a loss caught in TRACK has cleared
                    WAKE: begin
                        if (wait_left != 0)      wait_left <= wait_left - 1'b1;
                        else if (!reference_lost) state    <= TRACK;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // Drive the band from the search while it runs, and trim at the middle band
    always_comb begin
        case (state)
            TRIM:           band = 5'd16;
            SEARCH, DECIDE: band = search_band;
            default:        band = band_code;
        endcase
    end

    // Request the analog controls: {bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, check}
    always_comb begin
        case (state)
            STANDBY:                      request = 7'b1000000;
            BIAS, WAKE:                   request = 7'b1100000;
            TRIM, RELEASE:                request = 7'b1111000;
            SEARCH, RETRIM, DECIDE, FAIL: request = 7'b1111010;
            TRACK:                        request = 7'b1110111;
            default:                      request = 7'b0000000;
        endcase
    end

    // Retime the controls on the reference falling edge. A request leaves the
    // logic clock with a reference rising edge, so it has half a reference
    // period to set up. The divider's first fb edge comes about 1 ns after
    // div_rst_n rises, so a release half a period before the next reference
    // edge leaves the detector a first phase error of 2 to 3 ns, against 6 to 7
    // ns for a release on the rising edge, which the detector would miss.
    // The reference check's enable rises with the release and falls a
    // reference cycle after the controls, so a loss it caught keeps cp_en and
    // out_en gated until their own registers are low.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, check_request} <= '0;
            check_en <= 1'b0;
        end else begin
            {bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, check_request} <= request;
            check_en <= request[0] || check_request;
        end
    end

    // Gate the output clock on lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out_en <= 1'b0;
        else        out_en <= tracking && locked && !phase_error && !reference_lost;
    end

endmodule
