// Register clamp and zero-setting test

`timescale 1ps/1fs

module tb_registers;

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
    int          relock_left = 0;
    logic [4:0]  relock_band = 5'd16;
    int          failures = 0;

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic #(
        .BIAS_WAIT   (16'd8),
        .WAKE_WAIT   (16'd6),
        .TRIM_SETTLE (8'd4),
        .BAND_SETTLE (8'd4)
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

    always @(band or closed)
        divider.period = closed ? 500.0 : 500.0 / (1.0 + 0.0125 * (16.3 - real'(band)));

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

    `include "tb_common.svh"

    `include "tb_write.svh"

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(posedge clk_logic);
        #100 reg_address = address;
        repeat (2) @(posedge clk_logic);
        #100 data = reg_read_data;
    endtask

    task automatic check_clamp(input logic [3:0] address, input string name, input logic [15:0] written,
                               input logic [15:0] expected);
        logic [15:0] value;
        write_register(address, written);
        read_register(address, value);
        check(value == expected,
              $sformatf("%s written %0d reads %0d, not %0d", name, written, value, expected));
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
            $display("FAIL no lock %s (state %0d)", label, dut.state);
        end
    endtask

    // Stop a run that hangs
    initial begin
        #(200e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        logic [15:0] value;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        $display("reading the reset values");
        read_register(4'h4, value);
        check(value == 16'd8, $sformatf("BIAS_TIME reads %0d after reset, not the parameter 8", value));
        read_register(4'h9, value);
        check(value == 16'd128, $sformatf("LOCK_WINDOW reads %0d after reset, not 128", value));
        wait_lock("after the cold start");

        $display("clamping the windows");
        check_clamp(4'h7, "COARSE_WINDOW", 16'd0, 16'd32);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd1, 16'd32);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd30, 16'd32);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd33, 16'd32);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd2046, 16'd2046);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd2048, 16'd2046);
        check_clamp(4'h7, "COARSE_WINDOW", 16'hffff, 16'd2046);
        check_clamp(4'h7, "COARSE_WINDOW", 16'd64, 16'd64);
        check_clamp(4'h8, "FINE_WINDOW", 16'd0, 16'd128);
        check_clamp(4'h8, "FINE_WINDOW", 16'd1, 16'd128);
        check_clamp(4'h8, "FINE_WINDOW", 16'd2047, 16'd2046);
        check_clamp(4'h8, "FINE_WINDOW", 16'd4096, 16'd2046);
        check_clamp(4'h8, "FINE_WINDOW", 16'd256, 16'd256);
        check_clamp(4'h9, "LOCK_WINDOW", 16'd0, 16'd64);
        check_clamp(4'h9, "LOCK_WINDOW", 16'd1, 16'd64);
        check_clamp(4'h9, "LOCK_WINDOW", 16'd2046, 16'd2046);
        check_clamp(4'h9, "LOCK_WINDOW", 16'd2050, 16'd2046);
        check_clamp(4'h9, "LOCK_WINDOW", 16'd130, 16'd130);

        $display("searching and locking with the largest windows");
        write_register(4'h7, 16'd2046);
        write_register(4'h8, 16'd2046);
        write_register(4'h9, 16'd2046);
        write_register(4'h0, 16'h0002);
        wait (dut.state == 4'd3);
        wait_lock("with the largest windows");
        check(band == 5'd16, $sformatf("the largest windows chose band %0d", band));

        $display("searching and locking with every window and wait written as 0");
        write_register(4'h4, 16'd0);
        write_register(4'h5, 16'd0);
        write_register(4'h6, 16'd0);
        write_register(4'h7, 16'd0);
        write_register(4'h8, 16'd0);
        write_register(4'h9, 16'd0);
        write_register(4'hA, 16'd0);
        write_register(4'h0, 16'h0002);
        wait (dut.state == 4'd3);
        wait_lock("after a search with zero settings");
        check(band == 5'd16, $sformatf("the zero settings chose band %0d", band));

        $display("waking with zero settings");
        write_register(4'h0, 16'h0001);
        repeat (20) @(posedge clk_logic);
        write_register(4'h0, 16'h0000);
        wait_lock("after a wake with zero settings");
        write_register(4'h0, 16'h0002);
        wait (dut.state == 4'd3);
        write_register(4'h0, 16'h0001);
        repeat (20) @(posedge clk_logic);
        write_register(4'h0, 16'h0000);
        wait_lock("after a whole sequence with zero settings");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
