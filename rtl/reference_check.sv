// Reference-loss check

module reference_check (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    input  logic enable,
    output logic lost
);

    logic       rise_toggle;
    logic       fall_toggle;
    logic [1:0] edges;

    // Count both reference edges in Gray code
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) rise_toggle <= 1'b0;
        else        rise_toggle <= ~rise_toggle;
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) fall_toggle <= 1'b0;
        else        fall_toggle <= ~fall_toggle;
    end

    assign edges = {fall_toggle, rise_toggle};

    // Compare the count at each fb edge with the one a period earlier. While fb
    // runs below twice the reference, one reference edge lies well inside that
    // period, so the bit it changed is stable at the compare even when another
    // edge falls on the sample. The flags hold until the enable falls, which
    // comes a reference cycle after the controls have dropped, so the gates on
    // cp_en and out_en never reopen on their own.
    logic [1:0] rise_sample;
    logic [1:0] fall_sample;
    logic       rise_armed;
    logic       fall_armed;
    logic       rise_lost;
    logic       fall_lost;

    always_ff @(posedge fb or negedge enable) begin
        if (!enable) begin
            rise_sample <= '0;
            rise_armed  <= 1'b0;
            rise_lost   <= 1'b0;
        end else begin
            rise_sample <= edges;
            rise_armed  <= 1'b1;
            rise_lost   <= rise_lost || (rise_armed && edges == rise_sample);
        end
    end

    always_ff @(negedge fb or negedge enable) begin
        if (!enable) begin
            fall_sample <= '0;
            fall_armed  <= 1'b0;
            fall_lost   <= 1'b0;
        end else begin
            fall_sample <= edges;
            fall_armed  <= 1'b1;
            fall_lost   <= fall_lost || (fall_armed && edges == fall_sample);
        end
    end

    assign lost = rise_lost || fall_lost;

endmodule
