// Standby, wake and re-centring test

`timescale 1ps/1fs

module tb_standby;

    localparam real REF_PERIOD = 8000.0;
    localparam int  BIAS_WAIT  = 8;
    localparam int  WAKE_WAIT  = 6;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic        vctrl_high = 1'b0;
    logic        phase_high = 1'b1;
    int          relock_left = 0;
    logic [4:0]  relock_band = 5'd16;
    logic [3:0]  reg_address = 4'd0;
    logic [15:0] reg_write_data = 16'd0;
    logic        reg_write_enable = 1'b0;
    logic [15:0] reg_read_data;
    logic        divider_rst_n = 1'b0;
    logic        closed;
    real         detune = 0.0;
    int          failures = 0;
    realtime     ref_fall_time = -1.0;
    realtime     clk_rise_time = -1.0;
    realtime     en_rise_time = -1.0;
    realtime     pfd_rise_time = -1.0;
    realtime     div_rise_time = -1.0;
    realtime     cp_rise_time = -1.0;
    realtime     preset_fall_time = -1.0;
    realtime     wake_write_time = -1.0;
    logic        pfd_rise_on_ref_fall = 1'b0;
    logic        watch_wake = 1'b0;
    logic        searched_in_wake = 1'b0;
    logic        preset_in_wake = 1'b0;
    logic [4:0]  tracked_band = 5'd16;

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic #(
        .BIAS_WAIT   (16'(BIAS_WAIT)),
        .WAKE_WAIT   (16'(WAKE_WAIT)),
        .TRIM_SETTLE (8'd2),
        .BAND_SETTLE (8'd4),
        .WINDOW_LOCK (11'd32)
    ) dut (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .clk_logic        (clk_logic),
        .fb               (fb),
        .q4               (q4),
        .q8               (q8),
        .amp_high         (trim >= 4'd9),
        .vctrl_high       (vctrl_high),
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

    always @(band or closed or detune)
        divider.period = closed ? 500.0 / (1.0 + detune)
                                : 500.0 / (1.0 + 0.0125 * (16.3 - real'(band)));

    // Model the phase check: high until the loop is closed, for 200 reference
    // cycles after a band change, and while the loop is detuned
    always @(posedge ref_clk) begin
        if (band != relock_band) relock_left = 200;
        else if (relock_left > 0) relock_left--;
        relock_band = band;
        #1000 phase_high = !closed || relock_left > 0 || detune != 0.0;
    end

    always @(div_rst_n) begin
        if (div_rst_n) #(1021.0) divider_rst_n = 1'b1;
        else           divider_rst_n = 1'b0;
    end

    // Record the edges of the controls
    always @(negedge ref_clk) ref_fall_time = $realtime;
    always @(posedge clk_logic) clk_rise_time = $realtime;
    always @(posedge en) en_rise_time = $realtime;
    always @(posedge div_rst_n) div_rise_time = $realtime;
    always @(posedge cp_en) cp_rise_time = $realtime;
    always @(negedge preset) preset_fall_time = $realtime;
    always @(posedge pfd_rst_n) begin
        pfd_rise_time        = $realtime;
        pfd_rise_on_ref_fall = ref_fall_time == $realtime && !ref_clk;
    end

    // Watch the wake for a search or a preset, and keep the band of the last tracking cycle
    always @(posedge clk_logic) begin
        if (dut.state == 4'd6) tracked_band <= band;
        if (watch_wake && (dut.state == 4'd2 || dut.state == 4'd3 || dut.state == 4'd4))
            searched_in_wake <= 1'b1;
        if (watch_wake && preset)
            preset_in_wake <= 1'b1;
    end

    // Check that out_en moves only on a logic clock edge
    always @(out_en) begin
        if ($realtime != clk_rise_time && rst_n === 1'b1) begin
            failures++;
            $display("FAIL out_en changed away from a logic clock edge at %0t", $realtime);
        end
    end

    `include "tb_common.svh"

    `include "tb_write.svh"

    task automatic wait_lock(input string label);
        int cycles;
        cycles = 0;
        while (!out_en && cycles < 5000) begin
            @(posedge clk_logic);
            #1 cycles++;
        end
        if (!out_en) begin
            failures++;
            $display("FAIL no lock %s", label);
        end
    endtask

    task automatic check_release(input string label);
        check(pfd_rise_time == div_rise_time, {label, ": pfd_rst_n and div_rst_n rise together"});
        check(cp_rise_time <= pfd_rise_time, {label, ": pump enabled by the release"});
        check(pfd_rise_on_ref_fall, {label, ": release on a reference falling edge"});
    endtask

    // Stop a run that hangs
    initial begin
        #(200e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        logic [4:0] band_held;
        logic [3:0] trim_held;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        $display("cold start");
        wait_lock("after the cold start");
        check(band == 5'd16, $sformatf("cold start chose band %0d, not 16", band));
        check(preset_fall_time == pfd_rise_time, "cold start: preset drops on the release");
        check_release("cold start");
        band_held = band;
        trim_held = trim;

        $display("entering standby");
        write_register(4'h0, 16'h0001);
        repeat (4) @(posedge clk_logic);
        #1;
        check({bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en} == 7'b1000000,
              $sformatf("standby controls bias_en en cp_en preset pfd_rst_n div_rst_n out_en = %b",
                        {bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en}));
        check(dut.state == 4'd8, "standby state");
        repeat (50) @(posedge clk_logic);
        check(band == band_held && trim == trim_held, "codes held through standby");

        $display("waking");
        watch_wake = 1'b1;
        write_register(4'h0, 16'h0000);
        wake_write_time = clk_rise_time;
        wait_lock("after the wake");
        $display("wake: en %0.1f ns and release %0.1f ns after the write's clock edge",
                 (en_rise_time - wake_write_time) / 1000.0, (pfd_rise_time - wake_write_time) / 1000.0);
        check(en_rise_time - wake_write_time == 2.5 * REF_PERIOD,
              "wake: en a logic cycle and half a reference period after the write");
        check(pfd_rise_time - wake_write_time == (WAKE_WAIT + 2) * 2 * REF_PERIOD + 0.5 * REF_PERIOD,
              "wake: release WAKE_TIME + 1 logic cycles after en");
        watch_wake = 1'b0;
        check_release("wake");
        check(cp_rise_time == pfd_rise_time, "wake: pump enabled on the release");
        check(pfd_rise_time - en_rise_time >= WAKE_WAIT * 2 * REF_PERIOD,
              "wake: amplitude wait before the release");
        check(pfd_rise_time - en_rise_time < (BIAS_WAIT + WAKE_WAIT) * 2 * REF_PERIOD,
              "wake: no bias wait, since the bias block stayed on");
        check(!searched_in_wake, "wake ran a trim or a search");
        check(!preset_in_wake, "wake asserted preset");
        check(band == band_held && trim == trim_held, "codes kept after the wake");

        $display("re-centring on vctrl_high");
        vctrl_high = 1'b1;
        wait (band != band_held);
        #1;
        check(band == band_held - 1'b1, $sformatf("vctrl_high stepped the band to %0d", band));
        check(!out_en, "output gated during the re-centring");
        wait (dut.state == 4'd3);
        vctrl_high = 1'b0;
        check(tracked_band == band_held - 1'b1, "band stepped once before the search");
        wait_lock("after the re-centring search");
        check(band == band_held, $sformatf("search after the step chose band %0d", band));

        $display("losing lock");
        begin
            realtime phase_rise;
            realtime restored;
            repeat (3) @(posedge ref_clk);
            #2000 detune = 0.03;
            @(posedge phase_high);
            phase_rise = $realtime;
            wait (!dut.locked);
            check($realtime - phase_rise <= 2 * 2 * REF_PERIOD,
                  $sformatf("lock dropped %0.1f ns after the phase error", ($realtime - phase_rise) / 1000.0));
            check(!out_en, "out_en fell with lock");
            @(posedge ref_clk);
            detune = 0.0;
            @(negedge phase_high);
            restored = $realtime;
            wait_lock("after the frequency error is removed");
            check($realtime - restored >= 64 * REF_PERIOD,
                  $sformatf("lock claimed %0.1f ns after the phase error ended, within a window",
                            ($realtime - restored) / 1000.0));
        end

        $display("forcing band and trim");
        write_register(4'h3, 16'hc000 | 16'h0507);
        #1;
        check(band == 5'd7 && trim == 4'd5, $sformatf("override gave band %0d trim %0d", band, trim));
        write_register(4'h3, 16'h0000);
        #1;
        check(band == band_held && trim == trim_held, "codes restored after the override");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
