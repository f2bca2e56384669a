// Shared register write

// Write one register between logic clock edges
task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge clk_logic);
    #100;
    reg_address      = address;
    reg_write_data   = data;
    reg_write_enable = 1'b1;
    @(posedge clk_logic);
    #100;
    reg_write_enable = 1'b0;
endtask
