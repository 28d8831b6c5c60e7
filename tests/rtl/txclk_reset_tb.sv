// Reset testbench
`timescale 1ps / 1ps

module txclk_reset_tb;

    localparam int SAMPLES = 2;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb_clk = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0;
    logic       reg_re = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic [3:0] trim;
    logic [1:0] n_sel;
    logic       cal_en;
    logic [1:0] cal_sel;
    logic       pll_en;
    logic       pfd_rst;
    logic       div_rst;
    logic       drift_hold;
    logic       lock;
    logic       fail;

    string case_name = "fb_running";
    bit    fb_running;

    txclk_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .fb_clk    (fb_clk),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_re    (reg_re),
        .reg_rdata (reg_rdata),
        .band      (band),
        .trim      (trim),
        .n_sel     (n_sel),
        .cal_en    (cal_en),
        .cal_sel   (cal_sel),
        .pll_en    (pll_en),
        .pfd_rst   (pfd_rst),
        .div_rst   (div_rst),
        .drift_hold(drift_hold),
        .lock      (lock),
        .fail      (fail)
    );

    // reference at 250 MHz
    always #2000 ref_clk = ~ref_clk;

    // divided clock near 280 MHz, unrelated to the reference, or stopped low
    always #1786 fb_clk = fb_running ? ~fb_clk : 1'b0;

    task automatic print_outputs(input int sample);
        $display("output %s %0d reg_rdata %b", case_name, sample, reg_rdata);
        $display("output %s %0d band %b", case_name, sample, band);
        $display("output %s %0d trim %b", case_name, sample, trim);
        $display("output %s %0d n_sel %b", case_name, sample, n_sel);
        $display("output %s %0d cal_en %b", case_name, sample, cal_en);
        $display("output %s %0d cal_sel %b", case_name, sample, cal_sel);
        $display("output %s %0d pll_en %b", case_name, sample, pll_en);
        $display("output %s %0d pfd_rst %b", case_name, sample, pfd_rst);
        $display("output %s %0d div_rst %b", case_name, sample, div_rst);
        $display("output %s %0d drift_hold %b", case_name, sample, drift_hold);
        $display("output %s %0d lock %b", case_name, sample, lock);
        $display("output %s %0d fail %b", case_name, sample, fail);
    endtask

    initial begin
        void'($value$plusargs("case=%s", case_name));
        fb_running = case_name == "fb_running";
        $display("reset test %s", case_name);

        // run unreset, then assert and release rst_n
        repeat (8) @(posedge ref_clk);
        #700 rst_n = 1'b0;
        repeat (8) @(posedge ref_clk);
        #900 rst_n = 1'b1;

        // sample every output twice after the release
        repeat (8) @(posedge ref_clk);
        for (int sample = 0; sample < SAMPLES; sample++) begin
            #1000 print_outputs(sample);
            repeat (200) @(posedge ref_clk);
        end

        $display("end of test");
        $finish;
    end

endmodule
