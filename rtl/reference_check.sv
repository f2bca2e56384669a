// Reference-loss check

module reference_check (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic fb,
    input  logic q8,
    input  logic enable,
    input  logic locked,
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

    // Bring the lock into the q8 domain
    logic [1:0] lock_sync;

    always_ff @(negedge q8 or negedge enable) begin
        if (!enable) lock_sync <= '0;
        else         lock_sync <= {lock_sync[0], locked};
    end

    // Compare the count at each quarter point with the one half a period
    // earlier. In lock each reference edge lies about 2 ns from a q8 falling
    // edge, so every half period holds exactly one edge and a missing one is
    // caught at the next quarter point. Without lock a reference edge can
    // fall on a quarter point and a fast fb can leave a half period without
    // one, so only the full period is compared then.
    // A divider reset can drop q8 while this compare is armed, but the reset
    // is retimed on a reference falling edge, so the sample counts that edge.
    logic [1:0] quarter_sample;
    logic       quarter_lost;

    always_ff @(negedge q8 or negedge enable) begin
        if (!enable) begin
            quarter_sample <= '0;
            quarter_lost   <= 1'b0;
        end else begin
            quarter_sample <= edges;
            quarter_lost   <= quarter_lost || (lock_sync[1] && edges == quarter_sample);
        end
    end

    assign lost = rise_lost || fall_lost || quarter_lost;

endmodule
