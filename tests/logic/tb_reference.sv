// Reference-loss test

`timescale 1ps/1fs

module tb_reference;

    localparam real REF_PERIOD   = 8000.0;
    localparam real FB_PERIOD    = 8000.0;
    localparam real LOCK_PHASE   = 50.0;
    localparam real LOCKED_LIMIT = 3000.0;

    logic        ref_clk = 1'b0;
    logic        ref_running = 1'b1;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic        phase_high = 1'b1;
    logic        phase_forced = 1'b0;
    logic [3:0]  reg_address = 4'd1;
    logic [15:0] reg_write_data = 16'd0;
    logic        reg_write_enable = 1'b0;
    logic [15:0] reg_read_data;
    logic        divider_rst_n = 1'b0;
    logic        closed;
    real         detune = 0.0;
    real         phase_target = LOCK_PHASE;
    real         fb_phase = 0.0;
    realtime     ref_rise_time = 0.0;
    real         release_delay = 1021.0;
    int          relock_left = 0;
    logic [4:0]  relock_band = 5'd16;
    int          failures = 0;
    int          cp_rises = 0;
    int          out_rises = 0;
    int          out_falls = 0;
    real         disarm_phase = 0.0;
    int          armed_resets = 0;
    logic        searched = 1'b0;
    logic        woke = 1'b0;
    realtime     pfd_rise_time = -1.0;
    realtime     div_rise_time = -1.0;
    realtime     cp_rise_time = -1.0;
    realtime     ref_fall_time = -1.0;
    realtime     clean_time = -1.0;
    realtime     lost_fall_time = -1.0;
    realtime     cp_fall_time = -1.0;
    realtime     out_fall_time = -1.0;
    realtime     cp_request_fall_time = -1.0;
    realtime     out_lock_fall_time = -1.0;

    always #(REF_PERIOD / 2.0) if (ref_running) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic #(
        .BIAS_WAIT   (16'd8),
        .WAKE_WAIT   (16'd6),
        .TRIM_SETTLE (8'd2),
        .BAND_SETTLE (8'd4),
        .WINDOW_LOCK (11'd64)
    ) dut (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .clk_logic        (clk_logic),
        .fb               (fb),
        .q4               (q4),
        .q8               (q8),
        .amp_high         (en && trim >= 4'd9),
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

    // Model the loop: fb follows the reference once the detector runs, else the band sets it
    assign closed = pfd_rst_n && cp_en && !preset;

    // Measure fb's rising edge against the reference's, within half a period
    always @(posedge ref_clk) ref_rise_time = $realtime;

    always @(posedge fb) begin
        fb_phase = $realtime - ref_rise_time;
        if (fb_phase > REF_PERIOD / 2.0) fb_phase -= REF_PERIOD;
    end

    // Pull fb towards phase_target on each cycle, except while the reference is
    // missing or detune makes the phase slip
    always @(band or closed or detune or ref_running or fb_phase or phase_target) begin
        if (!closed)
            divider.period = FB_PERIOD / 16.0 / (1.0 + 0.0125 * (16.3 - real'(band)));
        else if (detune != 0.0 || !ref_running)
            divider.period = FB_PERIOD / 16.0 / (1.0 + detune);
        else
            divider.period = (FB_PERIOD - 0.1 * (fb_phase - phase_target)) / 16.0;
    end

    always @(div_rst_n) begin
        if (div_rst_n) #(release_delay) divider_rst_n = 1'b1;
        else           divider_rst_n = 1'b0;
    end

    // Model the phase check, which stays high while the reference is missing.
    // It ignores fb's phase, so lock can be held at a set phase error.
    always @(posedge ref_clk) begin
        if (band != relock_band) relock_left = 200;
        else if (relock_left > 0) relock_left--;
        relock_band = band;
        #1000 phase_high = !closed || relock_left > 0 || detune != 0.0 || phase_forced;
        if (!phase_high && clean_time < 0.0) clean_time = $realtime;
        if (phase_high) clean_time = -1.0;
    end

    always @(posedge fb) if (!ref_running) #1000 phase_high = 1'b1;

    // Record the release and every rise of the gated outputs
    always @(negedge ref_clk) ref_fall_time = $realtime;
    always @(posedge pfd_rst_n) pfd_rise_time = $realtime;
    always @(posedge div_rst_n) div_rise_time = $realtime;
    always @(posedge cp_en) begin
        cp_rise_time = $realtime;
        cp_rises++;
    end
    always @(posedge out_en) out_rises++;
    always @(negedge cp_en) cp_fall_time = $realtime;
    always @(negedge out_en) begin
        out_fall_time = $realtime;
        out_falls++;
    end
    always @(negedge dut.u_reference_check.lock_sync[1]) disarm_phase = fb_phase;
    always @(negedge div_rst_n) if (q8 && dut.u_reference_check.lock_sync[1]) armed_resets++;

    // Record the order in which the gate opens and its inputs fall
    always @(negedge dut.lost) lost_fall_time = $realtime;
    always @(negedge dut.cp_en_request) cp_request_fall_time = $realtime;
    always @(negedge dut.out_en_lock) out_lock_fall_time = $realtime;

    always @(posedge clk_logic) begin
        if (dut.state != 4'd6 && dut.state != 4'd9 && dut.state != 4'd5 && dut.state != 4'd8)
            searched <= 1'b1;
        if (dut.state == 4'd9) woke <= 1'b1;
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

    task automatic read_status(output logic [15:0] status);
        @(posedge clk_logic);
        #100 reg_address = 4'd1;
        repeat (2) @(posedge clk_logic);
        #100 status = reg_read_data;
    endtask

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

    // Stop the reference at one level, then bring it back
    task automatic lose_reference(input logic level, input bit hold_lock);
        realtime     missing;
        realtime     last_edge;
        logic [15:0] status;
        string       name;
        name = {level ? "stopped high" : "stopped low", hold_lock ? " in lock" : " without lock"};

        $display("reference %s at %0.2f ns", name, fb_phase / 1000.0);
        if (hold_lock)
            check(out_en && cp_en && dut.u_reference_check.lock_sync[1],
                  {name, ": lock not held before the loss"});
        else
            check(cp_en && !out_en && !dut.u_reference_check.lock_sync[1],
                  {name, ": lock held or the pump off before the loss"});
        if (level) @(posedge ref_clk);
        else       @(negedge ref_clk);
        #1 ref_running = 1'b0;
        last_edge = $realtime - 1.0;
        missing   = last_edge + REF_PERIOD / 2.0;
        cp_rises  = 0;
        out_rises = 0;
        searched  = 1'b0;
        woke      = 1'b0;

        #(4.0 * FB_PERIOD);
        check(!cp_en && !out_en && cp_fall_time > last_edge, {name, ": cp_en or out_en still high"});
        if (hold_lock) begin
            $display("%s: cp_en fell %0.2f ns and out_en %0.2f ns after the first missing edge",
                     name, (cp_fall_time - missing) / 1000.0, (out_fall_time - missing) / 1000.0);
            check(out_fall_time > last_edge, {name, ": out_en fell before the reference stopped"});
            check(cp_fall_time - missing <= LOCKED_LIMIT && out_fall_time - missing <= LOCKED_LIMIT,
                  $sformatf("%s: cp_en and out_en fell %0.2f and %0.2f ns after the first missing edge",
                            name, (cp_fall_time - missing) / 1000.0, (out_fall_time - missing) / 1000.0));
        end else begin
            $display("%s: cp_en fell %0.2f ns after the first missing edge", name,
                     (cp_fall_time - missing) / 1000.0);
            check(cp_fall_time - missing <= 1.1 * FB_PERIOD,
                  $sformatf("%s: cp_en fell %0.2f ns after the first missing edge", name,
                            (cp_fall_time - missing) / 1000.0));
            check(!dut.u_reference_check.quarter_lost,
                  {name, ": the quarter-point compare acted without lock"});
        end

        #(10 * REF_PERIOD);
        check(!cp_en && !out_en && cp_rises == 0 && out_rises == 0,
              {name, ": cp_en or out_en rose while the reference was missing"});

        // Hold the phase check high after the return, so that lock must wait for it
        phase_forced = 1'b1;
        detune = 0.0;
        #1 ref_running = 1'b1;
        wait (woke);
        @(posedge pfd_rst_n);
        #1;
        check(cp_rises == 1 && cp_rise_time == pfd_rise_time,
              $sformatf("%s: cp_en rose %0d times before the release", name, cp_rises));
        check(pfd_rise_time == div_rise_time && pfd_rise_time == ref_fall_time,
              {name, ": detector and divider not released together on a reference edge"});
        check(lost_fall_time > cp_request_fall_time && lost_fall_time > out_lock_fall_time,
              {name, ": the check cleared before the registers behind its gates were low"});
        repeat (200) @(posedge ref_clk);
        check(!out_en && out_rises == 0, {name, ": lock claimed while the phase check fired"});
        phase_forced = 1'b0;
        wait_lock({"after the reference ", name, " returned"});
        check($realtime - clean_time >= 64 * REF_PERIOD,
              $sformatf("%s: lock claimed %0.1f ns after the phase check cleared, within a window",
                        name, ($realtime - clean_time) / 1000.0));
        check(!searched, {name, ": the return ran a trim or a search"});
        read_status(status);
        check(status[11], {name, ": reference_lost not set"});

        write_register(4'h0, 16'h0004);
        read_status(status);
        check(!status[11], {name, ": reference_lost not cleared by CONTROL[2]"});
        repeat (4) @(posedge ref_clk);
    endtask

    // Enter standby from lock and wake
    task automatic standby_wake();
        logic [15:0] status;

        $display("standby and wake with the divider held at %0.2f ns", fb_phase / 1000.0);
        check(out_en && dut.u_reference_check.lock_sync[1], "lock not held before the standby");
        write_register(4'h0, 16'h0001);
        repeat (50) @(posedge clk_logic);
        write_register(4'h0, 16'h0000);
        wait_lock("after the wake");
        read_status(status);
        check(!status[11], "standby was taken for a lost reference");
        repeat (4) @(posedge ref_clk);
    endtask

    // Drop lock through the phase check and keep the pump running
    task automatic drop_lock(input real offset);
        phase_forced = 1'b1;
        detune       = offset;
        repeat (20) @(posedge ref_clk);
    endtask

    // Claim lock at a phase error, hold it, and release it
    task automatic hold_phase(input real phase);
        logic [15:0] status;
        int          falls;
        string       name;
        name = $sformatf("lock at %0.1f ns", phase / 1000.0);

        $display("claiming and releasing %s", name);
        drop_lock(0.0);
        phase_target = phase;
        repeat (100) @(posedge ref_clk);
        phase_forced = 1'b0;
        wait_lock(name);
        falls = out_falls;
        repeat (300) @(posedge ref_clk);
        $display("%s: fb %0.3f ns from the reference", name, fb_phase / 1000.0);
        check(fb_phase - phase < 20.0 && phase - fb_phase < 20.0,
              $sformatf("%s: fb settled %0.3f ns from the reference", name, fb_phase / 1000.0));
        check(out_en && cp_en && out_falls == falls && dut.u_reference_check.lock_sync[1],
              {name, ": lock or the quarter-point compare not held"});
        read_status(status);
        check(!status[11], {name, ": the reference was taken for lost while locked"});

        drop_lock(0.0);
        repeat (50) @(posedge ref_clk);
        read_status(status);
        check(!out_en && cp_en && !status[11] && dut.state == 4'd6,
              {name, ": the reference was taken for lost at the release"});

        phase_target = LOCK_PHASE;
        repeat (100) @(posedge ref_clk);
        phase_forced = 1'b0;
        wait_lock({"after ", name});
        repeat (4) @(posedge ref_clk);
    endtask

    // Stop a run that hangs
    initial begin
        #(200e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        logic [15:0] status;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        $display("cold start");
        wait_lock("after the cold start");
        repeat (4) @(posedge ref_clk);

        $display("slipping the phase at 1.5 %% either way");
        check(out_en && dut.u_reference_check.lock_sync[1], "lock not held before the slip");
        detune = 0.015;
        repeat (400) @(posedge ref_clk);
        $display("the quarter-point compare stood down at %0.2f ns", disarm_phase / 1000.0);
        detune = -0.015;
        repeat (400) @(posedge ref_clk);
        detune = 0.0;
        read_status(status);
        check(!status[11] && dut.state == 4'd6, "a slipping phase was taken for a lost reference");
        wait_lock("after the phase slips");
        repeat (4) @(posedge ref_clk);

        standby_wake();

        hold_phase(1500.0);
        hold_phase(-1500.0);

        lose_reference(1'b1, 1'b1);
        lose_reference(1'b0, 1'b1);
        drop_lock(0.0);
        lose_reference(1'b1, 1'b0);
        drop_lock(0.0);
        lose_reference(1'b0, 1'b0);

        // Repeat with fb ahead of the reference, where the full period takes longest
        $display("moving fb to %0.2f ns", -LOCK_PHASE / 1000.0);
        phase_target = -LOCK_PHASE;
        repeat (100) @(posedge ref_clk);
        standby_wake();
        lose_reference(1'b1, 1'b1);
        lose_reference(1'b0, 1'b1);
        drop_lock(0.0);
        lose_reference(1'b1, 1'b0);
        drop_lock(0.0);
        lose_reference(1'b0, 1'b0);
        phase_target = LOCK_PHASE;

        // Lose the reference while fb runs fast or slow without lock
        $display("detuning fb by 1.5 %% either way");
        drop_lock(0.015);
        lose_reference(1'b1, 1'b0);
        drop_lock(0.015);
        lose_reference(1'b0, 1'b0);
        drop_lock(-0.015);
        lose_reference(1'b1, 1'b0);
        drop_lock(-0.015);
        lose_reference(1'b0, 1'b0);

        // The divider reset drops q8 at a reference falling edge
        $display("%0d divider resets dropped q8 with the quarter-point compare armed", armed_resets);
        check(armed_resets > 0, "no divider reset dropped q8 with the quarter-point compare armed");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
