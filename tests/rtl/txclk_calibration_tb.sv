// Calibration testbench
`timescale 1ps / 1fs

module txclk_calibration_tb;

    localparam real REFERENCE_PERIOD_PS = 4000.0;
    localparam real VDD_V = 0.70;
    localparam real TAP_LOW = 0.29;
    localparam real TAP_MID = 0.465;
    localparam real TAP_HIGH = 0.64;
    localparam real RING_UA = 2600.0;
    localparam int  CYCLE_LIMIT = 6000;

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

    real ring_hz = 4.086e9;
    real exponent = 0.783;
    real unit_ua = 221.6;
    real gain_ua_per_v = 2400.0;
    int  divide = 16;
    int  errors = 0;
    int  windows = 0;

    `include "txclk_bus.svh"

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
    always #(REFERENCE_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

    // forced tap as a fraction of vdd, the middle tap when not forced
    function automatic real tap_fraction();
        if (!cal_en || cal_sel[0]) begin
            return TAP_MID;
        end
        return cal_sel[1] ? TAP_HIGH : TAP_LOW;
    endfunction

    // ring on the unit law, isum = (2 + band) x unit_ua + gain_ua_per_v x vctrl
    function automatic real oscillator_hz();
        real isum_ua;
        isum_ua = (2 + band) * unit_ua + gain_ua_per_v * tap_fraction() * VDD_V;
        return ring_hz * (isum_ua / RING_UA) ** exponent;
    endfunction

    function automatic string tap_name();
        if (!cal_en || cal_sel[0]) begin
            return "mid";
        end
        return cal_sel[1] ? "high" : "low";
    endfunction

    // divided clock, held low while the divider is in reset
    initial begin
        forever begin
            if (div_rst !== 1'b0) begin
                fb_clk = 1'b0;
                @(negedge div_rst);
            end
            #(1.0e12 * divide / oscillator_hz() / 2.0) fb_clk = ~fb_clk;
        end
    end

    // log every window, and check that none counts 0
    always @(posedge ref_clk) begin
        if (dut.window_done && dut.sequencer.busy) begin
            windows++;
            $display("window band=%0d tap=%s cycles=%0d count=%0d", band, tap_name(),
                     dut.sequencer.window_length, dut.window_count);
            if (dut.window_count == 0) begin
                $display("FAIL: a calibration window counted 0");
                errors++;
            end
        end
    end

    logic [7:0] value;
    int         cycles;
    int         n_sel_code;

    initial begin
        void'($value$plusargs("ring_hz=%f", ring_hz));
        void'($value$plusargs("exponent=%f", exponent));
        void'($value$plusargs("unit_ua=%f", unit_ua));
        void'($value$plusargs("gain_ua_per_v=%f", gain_ua_per_v));
        void'($value$plusargs("divide=%d", divide));
        n_sel_code = divide / 2 - 6;
        $display("calibrating a ring of %g Hz at %g uA to the power %g, %g uA a unit and %g uA/V, N = %0d",
                 ring_hz, RING_UA, exponent, unit_ua, gain_ua_per_v, divide);

        // reset with a real falling edge, then start with n_sel for N
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        write_register(4'h1, {5'b00000, 2'(n_sel_code), 1'b1});

        // wait for the end of calibration
        cycles = 0;
        while (!dut.sequencer.cal_done && !fail && cycles < CYCLE_LIMIT) begin
            @(posedge ref_clk);
            cycles++;
        end
        check(cycles < CYCLE_LIMIT, "calibration ends within the cycle limit");
        check(n_sel == 2'(n_sel_code), "n_sel follows CTRL at start");
        $display("calibration took %0d reference cycles and %0d windows", cycles, windows);

        // let the release finish, or watch a failed run hold off lock
        repeat (fail ? 600 : 4) @(posedge ref_clk);
        if (fail) begin
            check(pfd_rst && !lock, "a failed calibration keeps the detector in reset and no lock");
        end else begin
            check(!pfd_rst && !cal_en && !div_rst, "a finished calibration releases the detector");
        end

        // the registers agree with the ports
        read_register(4'h2, value);
        check(value[3] == fail && value[4] == 1'b0, "STATUS shows fail and not busy");
        check(value[5] == !fail, "STATUS shows cal_done after a good calibration only");
        read_register(4'h6, value);
        $display("result band=%0d trim=%0d fail=%0d delta=%0d", band, trim, fail, value);
        if (!fail) begin
            read_register(4'h3, value);
            check(value == {4'h0, band}, "BAND holds the band found");
            read_register(4'h4, value);
            check(value == {4'h0, trim}, "TRIM holds the trim found");
        end

        $display("errors = %0d", errors);
        $display("end of test");
        $finish;
    end

endmodule
