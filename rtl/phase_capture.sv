// Phase check capture

module phase_capture (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic phase_high,
    output logic phase_error
);

    logic phase_meta;
    logic phase_sync;
    logic phase_last;

    // Sample each reference cycle's result on the falling edge, about 3 ns
    // after the check changes, and keep the last two. The logic clock takes
    // both at its next rising edge, so every reference cycle reaches the lock
    // detector once. That path has half a reference period, as the retimed
    // controls have in the other direction.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) {phase_last, phase_sync, phase_meta} <= '0;
        else        {phase_last, phase_sync, phase_meta} <= {phase_sync, phase_meta, phase_high};
    end

    assign phase_error = phase_sync | phase_last;

endmodule
