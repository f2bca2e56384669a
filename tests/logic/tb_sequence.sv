// Cold-lock sequence with the reset register values

`timescale 1ps/1fs

module tb_sequence;

    localparam real REF_PERIOD = 8000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic        phase_high = 1'b1;
    logic [15:0] reg_read_data;
    logic        divider_rst_n = 1'b0;
    logic        closed;
    int          closed_cycles = 0;
    int          cycle = 0;
    int          clean_cycle = -1;
    int          failures = 0;
    int          entered[16];
    int          order[$];
    int          expected_order[8] = '{0, 1, 2, 3, 4, 10, 5, 6};

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic dut (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .clk_logic        (clk_logic),
        .fb               (fb),
        .q4               (q4),
        .q8               (q8),
        .amp_high         (en && trim >= 4'd11),
        .vctrl_high       (1'b0),
        .vctrl_low        (1'b0),
        .phase_high       (phase_high),
        .band             (band),
        .trim             (trim),
        .bias_en          (bias_en),
        .en               (en),
        .cp_en            (cp_en),
        .preset           (preset),
        .pfd_rst_n        (pfd_rst_n),
        .div_rst_n        (div_rst_n),
        .out_en           (out_en),
        .reg_address      (4'd1),
        .reg_write_data   (16'd0),
        .reg_write_enable (1'b0),
        .reg_read_data    (reg_read_data)
    );

    // Model the loop: fb equals ref once the detector runs, else the band sets it
    assign closed = pfd_rst_n && cp_en && !preset;

    always @(band or closed)
        divider.period = closed ? 500.0 : 500.0 / (1.0 + 0.0125 * (16.3 - real'(band)));

    always @(div_rst_n) begin
        if (div_rst_n) #(1021.0) divider_rst_n = 1'b1;
        else           divider_rst_n = 1'b0;
    end

    // Hold the phase check high for 20 reference cycles after the loop closes
    always @(posedge ref_clk) begin
        closed_cycles = closed ? closed_cycles + 1 : 0;
        #1000 phase_high = closed_cycles < 20;
    end

    // Note the logic cycle at which each state is entered
    always @(posedge clk_logic) begin
        #1;
        cycle++;
        if (order.size() == 0 || order[$] != int'(dut.state)) begin
            order.push_back(int'(dut.state));
            entered[dut.state] = cycle;
        end
        if (dut.state == 4'd6 && !dut.phase_error && clean_cycle < 0) clean_cycle = cycle;
    end

    task automatic check_length(input int state, input int next, input int expected, input string name);
        int length;
        length = entered[next] - entered[state];
        $display("%-8s %4d logic cycles from cycle %0d", name, length, entered[state]);
        if (length != expected) begin
            failures++;
            $display("FAIL %s took %0d logic cycles, not %0d", name, length, expected);
        end
    endtask

    // Stop a run that hangs
    initial begin
        #(100e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // Waits of 8, windows of 32 and 128 logic cycles, 4 trim bits and 4 search bits
    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        wait (out_en);
        @(posedge clk_logic);
        #2;
        if (order.size() != 8) begin
            failures++;
            $display("FAIL the cold start passed through %0d states, not 8", order.size());
        end else begin
            foreach (expected_order[i]) begin
                if (order[i] != expected_order[i]) begin
                    failures++;
                    $display("FAIL state %0d of the cold start is %0d, not %0d", i, order[i],
                             expected_order[i]);
                end
            end
        end
        check_length(1, 2, 96 + 1, "bias");
        check_length(2, 3, 4 * (8 + 1) + 2, "trim");
        check_length(3, 4, 4 * (8 + 1 + 32 + 1) + 2, "search");
        check_length(4, 10, 4 * (8 + 1) + 2, "retrim");
        check_length(10, 5, 2 * (8 + 1 + 128 + 1) + 2, "decide");
        check_length(5, 6, 1, "release");
        $display("out_en %0d logic cycles after the phase check cleared, %0d after reset (%0.2f us)",
                 cycle - clean_cycle, cycle, cycle * 2.0 * REF_PERIOD * 1.0e-6);
        if (cycle - clean_cycle < 64 || cycle - clean_cycle > 66) begin
            failures++;
            $display("FAIL lock claimed %0d logic cycles after the phase check cleared, not one window",
                     cycle - clean_cycle);
        end
        if (band != 5'd16) begin
            failures++;
            $display("FAIL the cold start chose band %0d", band);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
