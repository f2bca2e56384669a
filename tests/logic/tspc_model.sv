// Behavioural TSPC divide-by-16

`timescale 1ps/1fs

module tspc_model #(
    parameter real STAGE_DELAY = 40.0
) (
    input  logic rst_n,
    output logic fb,
    output logic q4,
    output logic q8
);

    real  period = 500.0;
    logic clk    = 1'b0;
    logic running = 1'b0;
    logic d2 = 1'b0, d4 = 1'b0, d8 = 1'b0, d16 = 1'b0;

    assign q4 = d4;
    assign q8 = d8;
    assign fb = d16;

    // Run the 2 GHz clock at the chosen period
    always #(period / 2.0) clk = ~clk;

    // Release on a clock edge, as the first flip-flop does
    always @(posedge clk or negedge rst_n)
        if (!rst_n) running <= 1'b0;
        else        running <= 1'b1;

    always @(negedge rst_n) {d16, d8, d4, d2} = 4'b0000;

    // Ripple through the four inverting stages, each one stage delay late
    always @(posedge clk)
        if (running && rst_n) begin
            #(STAGE_DELAY);
            if (rst_n) d2 = ~d2;
        end

    always @(posedge d2) begin
        #(STAGE_DELAY);
        if (rst_n) d4 = ~d4;
    end

    always @(posedge d4) begin
        #(STAGE_DELAY);
        if (rst_n) d8 = ~d8;
    end

    always @(posedge d8) begin
        #(STAGE_DELAY);
        if (rst_n) d16 = ~d16;
    end

endmodule
