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
    logic [3:0]  state_next;
    logic [6:0]  request;
    logic        check_request;

    assign tracking           = state == TRACK;
    assign failed             = state == FAIL;
    assign stop               = standby || state == STANDBY;
    assign reference_lost_set = tracking && reference_lost;

    // Choose the next state
    always_comb begin
        state_next = state;
        if (standby && state != STANDBY) begin
            state_next = STANDBY;
        end else begin
            case (state)
                OFF:  state_next = BIAS;
                BIAS: if (wait_left == 0) state_next = TRIM;

                // Trim at the middle band
                TRIM: if (override_trim || (started && trim_done)) state_next = SEARCH;

                // Search the upper bits, or take the forced band
                SEARCH: if (override_band || (started && search_done)) state_next = RETRIM;

                // Trim again at the centre band
                RETRIM: begin
                    if (override_trim || (started && trim_done))
                        state_next = override_band ? RELEASE : DECIDE;
                end

                // Decide the last bit at the kept trim
                DECIDE: begin
                    if (override_band)               state_next = RELEASE;
                    else if (started && search_done) state_next = search_fail ? FAIL : RELEASE;
                end

                RELEASE: state_next = TRACK;

                // Track, and wake again when the reference returns after a loss. A step past
                // either end of the bank starts a new search.
                TRACK: begin
                    if (reference_lost)
                        state_next = WAKE;
                    else if (search || search_request)
                        state_next = SEARCH;
                    else if (step_request && !(step_up && band_code != 5'd31) && !(!step_up && band_code != 5'd0))
                        state_next = SEARCH;
                end

                FAIL: if (search) state_next = SEARCH;

                // Keep the codes and wake without a search when they are valid.
                // The bias block stays on, so the wake waits for the amplitude alone.
                STANDBY: if (!standby) state_next = codes_valid ? WAKE : BIAS;

                // Hold the release until a loss caught in TRACK has cleared
                WAKE: if (wait_left == 0 && !reference_lost) state_next = TRACK;

                default: state_next = OFF;
            endcase
        end
    end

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

            state        <= state_next;

            if (!(standby && state != STANDBY)) begin
                case (state)
                    OFF: wait_left <= bias_wait;

                    BIAS: begin
                        if (wait_left != 0) begin
                            wait_left <= wait_left - 1'b1;
                        end else begin
                            trim_start  <= !override_trim;
                            started     <= 1'b0;
                            codes_valid <= 1'b0;
                        end
                    end

                    // Trim at the middle band
                    TRIM: begin
                        if (override_trim || (started && trim_done)) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                        end
                    end

                    // Search the upper bits, or take the forced band
                    SEARCH: begin
                        if (override_band || (started && search_done)) begin
                            if (!override_band) band_code <= search_result;
                            trim_start <= !override_trim;
                            started    <= 1'b0;
                        end
                    end

                    // Trim again at the centre band
                    RETRIM: begin
                        if (override_trim || (started && trim_done)) begin
                            decide_start <= !override_band;
                            codes_valid  <= override_band;
                            started      <= 1'b0;
                        end
                    end

                    // Decide the last bit at the kept trim
                    DECIDE: begin
                        if (override_band) begin
                            codes_valid <= 1'b1;
                        end else if (started && search_done) begin
                            band_code   <= search_result;
                            codes_valid <= !search_fail;
                        end
                    end

                    // Track, and wake again when the reference returns after a loss
                    TRACK: begin
                        if (reference_lost) begin
                            wait_left <= wake_wait;
                        end else if (search || search_request) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                            codes_valid  <= 1'b0;
                        end else if (step_request) begin
                            if (step_up && band_code != 5'd31) begin
                                band_code <= band_code + 1'b1;
                            end else if (!step_up && band_code != 5'd0) begin
                                band_code <= band_code - 1'b1;
                            end else begin
                                search_start <= !override_band;
                                started      <= 1'b0;
                                codes_valid  <= 1'b0;
                            end
                        end
                    end

                    FAIL: begin
                        if (search) begin
                            search_start <= !override_band;
                            started      <= 1'b0;
                        end
                    end

                    STANDBY: wait_left <= codes_valid ? wake_wait : bias_wait;

                    WAKE: if (wait_left != 0) wait_left <= wait_left - 1'b1;

                    default: ;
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
    function automatic logic [6:0] controls(input logic [3:0] code);
        case (code)
            STANDBY:                      return 7'b1000000;
            BIAS, WAKE:                   return 7'b1100000;
            TRIM, RELEASE:                return 7'b1111000;
            SEARCH, RETRIM, DECIDE, FAIL: return 7'b1111010;
            TRACK:                        return 7'b1110111;
            default:                      return 7'b0000000;
        endcase
    endfunction

    // Register the next state's request on the reference edge that the logic clock rises on,
    // found by the logic clock still low. The logic clock reaches the logic well after that
    // edge, so a request from the logic clock would leave too little of the half reference
    // period before the retiming edge.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)    request <= '0;
        else if (!clk) request <= controls(state_next);
    end

    // Retime the controls on the reference falling edge. A request is
    // registered on a reference rising edge, so it has half a reference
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
