// Register block

module regs #(
    parameter logic [15:0] BIAS_WAIT      = 16'd96,
    parameter logic [15:0] WAKE_WAIT      = 16'd16,
    parameter logic [7:0]  TRIM_SETTLE    = 8'd8,
    parameter logic [7:0]  BAND_SETTLE    = 8'd8,
    parameter logic [10:0] WINDOW_COARSE  = 11'd64,
    parameter logic [10:0] WINDOW_FINE    = 11'd256,
    parameter logic [10:0] WINDOW_LOCK    = 11'd128,
    parameter logic [7:0]  LOCK_TOLERANCE = 8'd2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    output logic        standby,
    output logic        search,
    output logic        override_band,
    output logic        override_trim,
    output logic [4:0]  band_forced,
    output logic [3:0]  trim_forced,
    output logic [15:0] bias_wait,
    output logic [15:0] wake_wait,
    output logic [7:0]  trim_settle,
    output logic [7:0]  band_settle,
    output logic [9:0]  window_coarse,
    output logic [9:0]  window_fine,
    output logic [9:0]  window_lock,
    output logic [7:0]  lock_tolerance,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        failed,
    input  logic        codes_valid,
    input  logic        stepped,
    input  logic        reference_lost_set,
    input  logic        amp_high,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    input  logic [4:0]  band,
    input  logic [3:0]  trim,
    input  logic [13:0] search_count,
    input  logic [13:0] lock_count
);

    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] STATUS        = 4'h1;
    localparam logic [3:0] CODES         = 4'h2;
    localparam logic [3:0] OVERRIDE      = 4'h3;
    localparam logic [3:0] BIAS_TIME     = 4'h4;
    localparam logic [3:0] WAKE_TIME     = 4'h5;
    localparam logic [3:0] SETTLE_TIME   = 4'h6;
    localparam logic [3:0] COARSE_WINDOW = 4'h7;
    localparam logic [3:0] FINE_WINDOW   = 4'h8;
    localparam logic [3:0] LOCK_WINDOW   = 4'h9;
    localparam logic [3:0] TOLERANCE     = 4'hA;
    localparam logic [3:0] SEARCH_COUNT  = 4'hB;
    localparam logic [3:0] LOCK_COUNT    = 4'hC;

    // Lowest windows, in logic cycles
    localparam logic [9:0] COARSE_LOWEST = 10'd16;
    localparam logic [9:0] FINE_LOWEST   = 10'd64;
    localparam logic [9:0] LOCK_LOWEST   = 10'd32;

    logic reference_lost;
    logic lost_clear;

    // Clamp a window to what the search and the lock can resolve, in logic cycles
    function automatic logic [9:0] clamp_window(input logic [15:0] value, input logic [9:0] lowest);
        if (value > 16'd2046)          return 10'd1023;
        else if (value[10:1] < lowest) return lowest;
        else                           return value[10:1];
    endfunction

    // Write the control and setting registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby        <= 1'b0;
            search         <= 1'b0;
            override_band  <= 1'b0;
            override_trim  <= 1'b0;
            band_forced    <= 5'd16;
            trim_forced    <= 4'd8;
            bias_wait      <= BIAS_WAIT;
            wake_wait      <= WAKE_WAIT;
            trim_settle    <= TRIM_SETTLE;
            band_settle    <= BAND_SETTLE;
            window_coarse  <= clamp_window(16'(WINDOW_COARSE), COARSE_LOWEST);
            window_fine    <= clamp_window(16'(WINDOW_FINE), FINE_LOWEST);
            window_lock    <= clamp_window(16'(WINDOW_LOCK), LOCK_LOWEST);
            lock_tolerance <= LOCK_TOLERANCE;
            lost_clear     <= 1'b0;
        end else begin
            search     <= 1'b0;
            lost_clear <= 1'b0;
            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        standby    <= write_data[0];
                        search     <= write_data[1];
                        lost_clear <= write_data[2];
                    end
                    OVERRIDE: begin
                        band_forced   <= write_data[4:0];
                        trim_forced   <= write_data[11:8];
                        override_band <= write_data[14];
                        override_trim <= write_data[15];
                    end
                    BIAS_TIME:     bias_wait      <= write_data;
                    WAKE_TIME:     wake_wait      <= write_data;
                    SETTLE_TIME: begin
                        trim_settle <= write_data[7:0];
                        band_settle <= write_data[15:8];
                    end
                    COARSE_WINDOW: window_coarse  <= clamp_window(write_data, COARSE_LOWEST);
                    FINE_WINDOW:   window_fine    <= clamp_window(write_data, FINE_LOWEST);
                    LOCK_WINDOW:   window_lock    <= clamp_window(write_data, LOCK_LOWEST);
                    TOLERANCE:     lock_tolerance <= write_data[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Hold a reference loss until it is cleared, a new loss winning
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                  reference_lost <= 1'b0;
        else if (reference_lost_set) reference_lost <= 1'b1;
        else if (lost_clear)         reference_lost <= 1'b0;
    end

    // Register the read data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL:       read_data <= {15'd0, standby};
                STATUS:        read_data <= {4'd0, reference_lost, vctrl_low, vctrl_high, amp_high,
                                             stepped, codes_valid, failed, locked, state};
                CODES:         read_data <= {4'd0, trim, 3'd0, band};
                OVERRIDE:      read_data <= {override_trim, override_band, 2'd0, trim_forced,
                                             3'd0, band_forced};
                BIAS_TIME:     read_data <= bias_wait;
                WAKE_TIME:     read_data <= wake_wait;
                SETTLE_TIME:   read_data <= {band_settle, trim_settle};
                COARSE_WINDOW: read_data <= {5'd0, window_coarse, 1'b0};
                FINE_WINDOW:   read_data <= {5'd0, window_fine, 1'b0};
                LOCK_WINDOW:   read_data <= {5'd0, window_lock, 1'b0};
                TOLERANCE:     read_data <= {8'd0, lock_tolerance};
                SEARCH_COUNT:  read_data <= {2'd0, search_count};
                LOCK_COUNT:    read_data <= {2'd0, lock_count};
                default:       read_data <= '0;
            endcase
        end
    end

endmodule
