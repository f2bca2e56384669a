// Amplitude trim

module amp_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       stop,
    input  logic       amp_high,
    input  logic [7:0] settle,
    output logic [3:0] trim,
    output logic       done
);

    logic [3:0] code;
    logic [1:0] bit_index;
    logic [7:0] settle_left;
    logic       busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= 4'd8;
            trim        <= 4'd8;
            bit_index   <= '0;
            settle_left <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            // Return a trim cut by standby to the power-up code
            if (stop) begin
                if (busy) trim <= 4'd8;
                busy <= 1'b0;

            // Start from the middle code
            end else if (start) begin
                code        <= '0;
                trim        <= 4'd8;
                bit_index   <= 2'd3;
                settle_left <= settle;
                busy        <= 1'b1;

            // Wait for the amplitude after each code change
            end else if (busy && settle_left != 0) begin
                settle_left <= settle_left - 1'b1;

            // Keep the bit while the amplitude is still below the reference
            end else if (busy) begin
                if (bit_index == 2'd0) begin
                    code <= amp_high ? code : trim;
                    trim <= amp_high ? code : trim;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code        <= amp_high ? code : trim;
                    trim        <= (amp_high ? code : trim) | (4'd1 << (bit_index - 1'b1));
                    bit_index   <= bit_index - 1'b1;
                    settle_left <= settle;
                end
            end
        end
    end

endmodule
