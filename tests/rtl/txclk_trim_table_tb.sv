// Trim table testbench
`timescale 1ps / 1ps

module txclk_trim_table_tb;

    logic [7:0] delta;
    logic [3:0] trim;

    txclk_trim_table table_under_test (
        .delta(delta),
        .trim (trim)
    );

    // print the code of every difference
    initial begin
        for (int value = 0; value < 256; value++) begin
            delta = 8'(value);
            #1 $display("delta %0d trim %0d", value, trim);
        end
        $display("end of test");
        $finish;
    end

endmodule
