// Lock from the phase check

`timescale 1ps/1fs

module tb_lock;

    localparam real REF_PERIOD  = 8000.0;
    localparam int  LOCK_CYCLES = 128;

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
    real         offset = 0.0;
    real         phase_error = 0.0;
    real         drift = 0.0;
    int          pulse_at = -1;
    int          ref_cycle = 0;
    int          closed_cycles = 0;
    int          high_run = 0;
    int          failures = 0;
    realtime     clean_time = -1.0;

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(divider_rst_n), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic #(
        .BIAS_WAIT   (16'd8),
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
        .reg_address      (4'd1),
        .reg_write_data   (16'd0),
        .reg_write_enable (1'b0),
        .reg_read_data    (reg_read_data)
    );

    // Model the loop: fb runs at the reference less the offset once the detector runs
    assign closed = pfd_rst_n && cp_en && !preset;

    always @(band or closed or offset)
        divider.period = closed ? 500.0 * (1.0 + offset)
                                : 500.0 / (1.0 + 0.0125 * (16.3 - real'(band)));

    always @(div_rst_n) begin
        if (div_rst_n) #(1021.0) divider_rst_n = 1'b1;
        else           divider_rst_n = 1'b0;
    end

    // Model the phase check: high for 20 cycles after the loop closes, then on a
    // phase error that drifts by the offset each cycle, and wherever a pulse is placed
    always @(posedge ref_clk) begin
        ref_cycle++;
        closed_cycles = closed ? closed_cycles + 1 : 0;
        phase_error += drift;
        #1000 phase_high = closed_cycles < 20 || phase_error > 100.0 || phase_error < -100.0
                           || ref_cycle == pulse_at;
        high_run = phase_high ? high_run + 1 : 0;
        if (phase_high)              clean_time = -1.0;
        else if (clean_time < 0.0)   clean_time = $realtime;
    end

    `include "tb_common.svh"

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

    // Place one high reference cycle on either edge of the logic clock
    task automatic single_pulse(input bit with_logic_edge);
        realtime pulse_time;
        realtime dropped;
        string   cycle_name;
        cycle_name = with_logic_edge ? "reference cycle with a logic edge"
                                     : "reference cycle between logic edges";
        @(posedge ref_clk);
        #1;
        if (clk_logic != with_logic_edge) @(posedge ref_clk);
        pulse_at = ref_cycle + 1;
        @(posedge phase_high);
        pulse_time = $realtime;
        repeat (8) begin
            @(posedge clk_logic);
            #1;
            if (!dut.locked) break;
        end
        dropped = $realtime - 1.0;
        check(!dut.locked && !out_en, {"one phase error missed on the ", cycle_name});
        check(dropped - pulse_time <= 2 * 2 * REF_PERIOD,
              $sformatf("lock dropped %0.1f ns after the phase error", (dropped - pulse_time) / 1000.0));
        wait_lock("after a single phase error");
        check($realtime - clean_time >= LOCK_CYCLES * REF_PERIOD
              && $realtime - clean_time < (LOCK_CYCLES + 8) * REF_PERIOD,
              $sformatf("relock %0.1f ns after a single phase error, not one window",
                        ($realtime - clean_time) / 1000.0));
    endtask

    // Stop a run that hangs
    initial begin
        #(200e6);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        int high_cycles;
        int late;

        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #100 rst_n = 1'b1;

        $display("claiming lock after one clean window");
        wait_lock("after the cold start");
        check($realtime - clean_time >= LOCK_CYCLES * REF_PERIOD
              && $realtime - clean_time < (LOCK_CYCLES + 8) * REF_PERIOD,
              $sformatf("lock claimed %0.1f ns after the phase check cleared, not one window",
                        ($realtime - clean_time) / 1000.0));

        $display("dropping lock at a single phase error");
        single_pulse(1'b1);
        single_pulse(1'b0);
        single_pulse(1'b1);

        $display("holding a loop 100 ppm off");
        offset      = 1.0e-4;
        phase_error = -300.0;
        drift       = 0.8;
        high_cycles = 0;
        late        = 0;
        repeat (1500) begin
            @(posedge ref_clk);
            #100;
            if (out_en) high_cycles++;
            if (out_en && high_run >= 4) late++;
        end
        $display("out_en high for %0d of 1500 reference cycles", high_cycles);
        // The phase error stays within 100 ps for 251 cycles, and the capture adds a few
        check(high_cycles <= 251 - LOCK_CYCLES + 4,
              $sformatf("out_en high for %0d reference cycles 100 ppm off", high_cycles));
        check(late == 0, $sformatf("out_en high for %0d cycles while the phase check kept firing", late));
        check(!out_en, "out_en high at the end of the 100 ppm run");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
