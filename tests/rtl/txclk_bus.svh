// Register bus tasks

// Drive the bus on the falling edge, half a cycle from the edge that samples it.
task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_re   = 1'b1;
    @(negedge ref_clk);
    reg_re = 1'b0;
    data   = reg_rdata;
endtask

task automatic check(input bit condition, input string message);
    if (condition) begin
        $display("pass: %s", message);
    end else begin
        $display("FAIL: %s", message);
        errors++;
    end
endtask
