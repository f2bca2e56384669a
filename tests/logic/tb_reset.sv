// Reset test of boctide_logic

`timescale 1ps/1fs

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        fb, q4, q8;
    logic        clk_logic;
    logic [4:0]  band;
    logic [3:0]  trim;
    logic        bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en;
    logic [3:0]  reg_address = 4'd0;
    logic [15:0] reg_read_data;
    int          unknown = 0;

    always #4000 ref_clk = ~ref_clk;

    tspc_model divider (.rst_n(1'b1), .fb(fb), .q4(q4), .q8(q8));

    boctide_logic dut (
        .ref_clk          (ref_clk),
        .rst_n            (rst_n),
        .clk_logic        (clk_logic),
        .fb               (fb),
        .q4               (q4),
        .q8               (q8),
        .amp_high         (1'b0),
        .vctrl_high       (1'b0),
        .vctrl_low        (1'b0),
        .phase_high       (1'b0),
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
        .reg_write_data   (16'd0),
        .reg_write_enable (1'b0),
        .reg_read_data    (reg_read_data)
    );

    // Count unknown bits over every output
    task automatic count_unknown(input string when);
        logic [37:0] outputs;
        int          found = 0;
        outputs = {clk_logic, band, trim, bias_en, en, cp_en, preset, pfd_rst_n, div_rst_n, out_en,
                   reg_read_data};
        foreach (outputs[i])
            if ($isunknown(outputs[i])) found++;
        if (found != 0) $display("%0d unknown output bits %s: %b", found, when, outputs);
        unknown += found;
    endtask

    initial begin
        // Assert the reset with an edge, so the asynchronous resets act
        #1 rst_n = 1'b0;
        $display("holding reset with clocks running");
        repeat (20) @(posedge ref_clk);
        #100;
        count_unknown("in reset");

        rst_n = 1'b1;
        @(posedge ref_clk);
        #100;
        count_unknown("after the first reference edge");

        repeat (64) @(posedge ref_clk);
        #100;
        count_unknown("64 reference cycles after reset");

        // Read every address
        for (int address = 0; address < 16; address++) begin
            @(posedge clk_logic);
            #100 reg_address = 4'(address);
            @(posedge clk_logic);
            #100;
            count_unknown($sformatf("reading address %0d", address));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
