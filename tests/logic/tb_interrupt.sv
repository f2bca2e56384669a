// Standby cutting each step of the sequence

`timescale 1ps/1fs

module tb_interrupt;

    localparam real REF_PERIOD = 8000.0;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic        phase_high = 1'b1;
    logic [3:0]  reg_address = 4'd1;
    logic [15:0] reg_write_data = 16'd0;
    logic        reg_write_enable = 1'b0;
    logic [15:0] reg_read_data;
    logic        divider_rst_n = 1'b0;
    logic        closed;
    real         target_band = 16.3;
    int          relock_left = 0;
    logic [4:0]  relock_band = 5'd16;
    int          failures = 0;
    logic [15:0] visited = '0;
    logic [4:0]  chosen_band = 5'd16;

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    // The amplitude reaches the detector's reference from trim code 11, so the trim settles at 10
    boctide_logic #(
        .BIAS_WAIT   (16'd8),
        .WAKE_WAIT   (16'd6),
        .TRIM_SETTLE (8'd4),
        .BAND_SETTLE (8'd4),
        .WINDOW_LOCK (11'd64)
    ) dut (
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
        .reg_address      (reg_address),
        .reg_write_data   (reg_write_data),
        .reg_write_enable (reg_write_enable),
        .reg_read_data    (reg_read_data)
    );

    // Model the loop: fb equals ref once the detector runs, else the band sets it
    assign closed = pfd_rst_n && cp_en && !preset;

    always @(band or closed or target_band)
        divider.period = closed ? 500.0 : 500.0 / (1.0 + 0.0125 * (target_band - real'(band)));

    always @(div_rst_n) begin
        if (div_rst_n) #(1021.0) divider_rst_n = 1'b1;
        else           divider_rst_n = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (band != relock_band) relock_left = 200;
        else if (relock_left > 0) relock_left--;
        relock_band = band;
        #1000 phase_high = !closed || relock_left > 0;
    end

    // Record the states that a wake passes through, and the band chosen before a trim or search
    always @(posedge clk_logic) begin
        visited[dut.state] <= 1'b1;
        if (dut.state != 4'd2 && dut.state != 4'd3 && dut.state != 4'd10) chosen_band <= band;
    end

    `include "tb_common.svh"

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(posedge clk_logic);
        #100;
        reg_address      = address;
        reg_write_data   = data;
        reg_write_enable = 1'b1;
        @(posedge clk_logic);
        #100;
        reg_write_enable = 1'b0;
        reg_address      = 4'd1;
    endtask

    task automatic wait_lock(input string label);
        int cycles;
        cycles = 0;
        while (!out_en && cycles < 8000) begin
            @(posedge clk_logic);
            #1 cycles++;
        end
        if (!out_en) begin
            failures++;
            $display("FAIL no lock %s", label);
        end
    endtask

    // Wait for a condition checked on every logic cycle, or give up
    task automatic wait_for(input int which, input string label, output bit reached);
        reached = 1'b0;
        repeat (8000) begin
            @(posedge clk_logic);
            #1;
            case (which)
                0: reached = dut.state == 4'd10 && band != chosen_band;
                1: reached = dut.state == 4'd4 && trim == 4'd12;
                2: reached = dut.state == 4'd2 && trim == 4'd12;
                3: reached = dut.state == 4'd3 && band != chosen_band;
                4: reached = dut.state == 4'd1;
                5: reached = dut.state == 4'd9;
                6: reached = dut.state == 4'd7;
                default: reached = dut.state == 4'd6;
            endcase
            if (reached) break;
        end
        if (!reached) begin
            failures++;
            $display("FAIL %s never reached", label);
        end
    endtask

    // Enter standby, check the held codes and the controls, and wake
    task automatic cut(input string label, input logic [4:0] band_held, input logic [3:0] trim_held,
                       input bit whole_sequence);
        write_register(4'h0, 16'h0001);
        @(posedge clk_logic);
        #1;
        check(dut.state == 4'd8, $sformatf("%s: state %0d, not standby", label, dut.state));
        check(band == band_held, $sformatf("%s: band %0d in standby, not %0d", label, band, band_held));
        check(trim == trim_held, $sformatf("%s: trim %0d in standby, not %0d", label, trim, trim_held));
        repeat (100) @(posedge clk_logic);
        #1;
        check({bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en} == 7'b1000000,
              $sformatf("%s: standby controls %b", label,
                        {bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en}));
        check(band == band_held && trim == trim_held,
              $sformatf("%s: codes moved to band %0d trim %0d during standby", label, band, trim));
        check(!reg_read_data[6] || !whole_sequence, {label, ": codes still valid"});

        visited = '0;
        write_register(4'h0, 16'h0000);
        wait_lock({"after the wake from ", label});
        if (whole_sequence)
            check(visited[1] && visited[2] && visited[3] && visited[4] && visited[10],
                  $sformatf("%s: the wake skipped steps of the sequence (states %b)", label, visited));
        else
            check(!visited[2] && !visited[3] && visited[9],
                  $sformatf("%s: the wake did not skip the search (states %b)", label, visited));
        check(band == 5'd16 && trim == 4'd10,
              $sformatf("%s: the wake locked at band %0d trim %0d", label, band, trim));
    endtask

    // Stop a run that hangs
    initial begin
        #(400e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        bit reached;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        $display("standby during the first trim");
        wait_for(2, "a trim step", reached);
        if (reached) cut("the first trim", 5'd16, 4'd8, 1'b1);

        $display("standby during the retrim");
        write_register(4'h0, 16'h0002);
        wait_for(1, "a retrim step", reached);
        if (reached) cut("the retrim", chosen_band, 4'd8, 1'b1);

        $display("standby during the last band decision");
        write_register(4'h0, 16'h0002);
        wait_for(0, "the decision's neighbour window", reached);
        if (reached) cut("the decision", chosen_band, 4'd10, 1'b1);

        $display("standby during a search requested while tracking");
        write_register(4'h0, 16'h0002);
        wait_for(3, "a search step away from the tracked band", reached);
        if (reached) cut("the search", 5'd16, 4'd10, 1'b1);

        $display("standby during the bias wait");
        write_register(4'h0, 16'h0002);
        wait (dut.state == 4'd3);
        write_register(4'h0, 16'h0001);
        write_register(4'h0, 16'h0000);
        wait_for(4, "the bias wait", reached);
        if (reached) cut("the bias wait", 5'd16, 4'd10, 1'b1);

        $display("standby while tracking and during the wake");
        cut("tracking", 5'd16, 4'd10, 1'b0);
        write_register(4'h0, 16'h0001);
        write_register(4'h0, 16'h0000);
        wait_for(5, "the wake", reached);
        if (reached) cut("the wake", 5'd16, 4'd10, 1'b0);

        $display("standby after a failed search");
        target_band = 40.0;
        write_register(4'h0, 16'h0002);
        wait_for(6, "the failure", reached);
        if (reached) begin
            target_band = 16.3;
            cut("the failure", 5'd31, 4'd10, 1'b1);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
