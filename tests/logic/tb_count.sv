// Fractional count and band search test

`timescale 1ps/1fs

module tb_count;

    localparam real REF_PERIOD = 8000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic [15:0] reg_read_data;
    logic        divider_rst_n = 1'b0;
    realtime     release_delay = 0.0;
    real         ratio = 1.0;
    real         slope = 0.0;
    real         centre = 16.0;
    int          failures = 0;
    int          checks = 0;
    real         ratios[5] = '{1.0, 1.0123, 0.9871, 1.1747, 0.8311};

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic #(
        .BIAS_WAIT   (16'd4),
        .TRIM_SETTLE (8'd2),
        .BAND_SETTLE (8'd4)
    ) dut (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .clk_logic        (clk_logic),
        .fb               (fb),
        .q4               (q4),
        .q8               (q8),
        .amp_high         (trim >= 4'd9),
        .vctrl_high       (1'b0),
        .vctrl_low        (1'b0),
        .phase_high       (1'b0),
        .band             (band),
        .trim             (trim),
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

    // Delay the divider release to set its starting phase
    always @(div_rst_n) begin
        if (div_rst_n) #(release_delay) divider_rst_n = div_rst_n;
        else           divider_rst_n = 1'b0;
    end

    // Set the feedback frequency from the band: fb over ref = 1 + slope * (centre - band)
    always @(band or ratio or slope or centre)
        divider.period = 500.0 / (ratio + slope * (centre - real'(band)));

    task automatic restart;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;
    endtask

    // Wait for the next search window and return its count in quarters
    task automatic next_count(output int count, output int fb_band);
        do @(posedge clk_logic); while (!dut.u_band_search.count_valid);
        #1;
        count   = int'(dut.u_band_search.count);
        fb_band = int'(band);
    endtask

    task automatic check_count(input int count, input int band_now, input int window,
                               input string label);
        real expected;
        expected = 4.0 * window * (ratio + slope * (centre - real'(band_now)));
        checks++;
        if (count - expected >= 1.0 || expected - count >= 1.0) begin
            failures++;
            $display("FAIL %s: count %0d quarters, expected %0.3f", label, count, expected);
        end
    endtask

    task automatic run_count(input real fb_ratio, input int phase);
        int count, band_now;
        ratio         = fb_ratio;
        slope         = 0.0;
        release_delay = phase * 500.0 + phase * 7.0;
        restart();
        next_count(count, band_now);
        check_count(count, band_now, 64, $sformatf("ratio %0.4f phase %0d coarse", fb_ratio, phase));
        repeat (4) next_count(count, band_now);
        check_count(count, band_now, 256, $sformatf("ratio %0.4f phase %0d fine", fb_ratio, phase));
    endtask

    // Search a bank whose fb equals ref at a fractional band
    task automatic run_search(input real at_band, input int expected_band, input bit expect_fail);
        ratio         = 1.0;
        slope         = 0.0125;
        centre        = at_band;
        release_delay = 3 * 500.0 + 21.0;
        restart();
        wait (dut.state == 4'd5 || dut.state == 4'd7);
        #1;
        checks++;
        if (expect_fail != (dut.state == 4'd7) || (!expect_fail && band != 5'(expected_band))) begin
            failures++;
            $display("FAIL search at band %0.2f: band %0d, state %0d", at_band, band, dut.state);
        end
        if (expect_fail) begin
            repeat (2000) begin
                @(posedge clk_logic);
                if (out_en || dut.locked || reg_read_data[4]) begin
                    failures++;
                    $display("FAIL search at band %0.2f: lock claimed", at_band);
                    break;
                end
            end
            checks++;
        end
    endtask

    // Stop a run that hangs
    initial begin
        #(2e9);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        foreach (ratios[r]) begin
            $display("counting at fb/ref %0.4f over 16 divider phases", ratios[r]);
            for (int phase = 0; phase < 16; phase++) run_count(ratios[r], phase);
        end

        $display("searching the bank");
        run_search(16.3, 16, 1'b0);
        run_search(16.7, 17, 1'b0);
        run_search(5.45, 5, 1'b0);
        run_search(27.6, 28, 1'b0);
        run_search(0.2, 0, 1'b0);
        run_search(30.8, 31, 1'b0);
        $display("searching with the reference beyond the bank");
        run_search(-3.0, 0, 1'b1);
        run_search(35.0, 31, 1'b1);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
