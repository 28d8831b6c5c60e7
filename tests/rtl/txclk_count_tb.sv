// Feedback count testbench
`timescale 1ps / 1fs

module txclk_count_tb;

    localparam real REFERENCE_PERIOD_PS = 4000.0;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [8:0] gray;
    logic [8:0] step;
    logic       run = 1'b0;
    logic [8:0] length = 9'd64;
    logic       done;
    logic [9:0] count;

    int  errors = 0;
    real fb_period_ps = REFERENCE_PERIOD_PS;
    real fb_offset_ps = 0.0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            $display("pass: %s", message);
        end else begin
            $display("FAIL: %s", message);
            errors++;
        end
    endtask

    txclk_gray_counter #(.WIDTH(9)) counter (
        .fb_clk  (fb_clk),
        .fb_rst_n(rst_n),
        .gray    (gray)
    );

    txclk_count_sampler #(.WIDTH(9)) sampler (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .gray   (gray),
        .step   (step)
    );

    txclk_window_counter #(.STEP_WIDTH(9), .COUNT_WIDTH(10), .LENGTH_WIDTH(9)) window (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .run    (run),
        .length (length),
        .step   (step),
        .done   (done),
        .count  (count)
    );

    always #(REFERENCE_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

    // divided clock at fb_period_ps, rising fb_offset_ps after a reference rising edge
    always begin : feedback
        fb_clk = 1'b0;
        @(posedge ref_clk);
        #(fb_offset_ps);
        forever begin
            fb_clk = 1'b1;
            #(fb_period_ps / 2.0) fb_clk = 1'b0;
            #(fb_period_ps / 2.0);
        end
    end

    // every Gray step changes exactly one bit
    function automatic int changed_bits(input logic [8:0] previous, input logic [8:0] current);
        int changed = 0;
        for (int i = 0; i < 9; i++) begin
            changed += (previous[i] !== current[i]);
        end
        return changed;
    endfunction

    logic [8:0] gray_last = '0;
    int         gray_steps = 0;
    int         gray_faults = 0;
    always @(gray) begin
        if (rst_n === 1'b1 && changed_bits(gray_last, gray) != 1) begin
            gray_faults++;
        end
        gray_last = gray;
        gray_steps++;
    end

    // collect window counts
    int counts[$];
    always @(posedge ref_clk) begin
        if (done) begin
            counts.push_back(count);
        end
    end

    task automatic measure(input real period_ps, input real offset_ps, input int cycles, input int windows);
        run = 1'b0;
        fb_period_ps = period_ps;
        fb_offset_ps = offset_ps;
        length = 9'(cycles);
        disable feedback;
        repeat (8) @(posedge ref_clk);
        counts.delete();
        @(negedge ref_clk);
        run = 1'b1;
        while (counts.size() < windows) begin
            @(posedge ref_clk);
        end
        @(negedge ref_clk);
        run = 1'b0;
    endtask

    function automatic bit all_equal(input int value);
        foreach (counts[i]) begin
            if (counts[i] != value) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    function automatic bit all_within(input int low, input int high);
        foreach (counts[i]) begin
            if (counts[i] < low || counts[i] > high) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    function automatic int total();
        int sum = 0;
        foreach (counts[i]) begin
            sum += counts[i];
        end
        return sum;
    endfunction

    task automatic print_counts(input string label);
        string text = "";
        foreach (counts[i]) begin
            text = {text, $sformatf(" %0d", counts[i])};
        end
        $display("%s counts%s", label, text);
    endtask

    real offsets[5] = '{0.0, 300.0, 1900.0, 2100.0, 3700.0};

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;

        // a locked divided clock counts 64 at any phase away from the falling edge
        foreach (offsets[i]) begin
            measure(REFERENCE_PERIOD_PS, offsets[i], 64, 20);
            check(all_equal(64), $sformatf("a clock at the reference period, %0.0f ps late, counts 64 in every window",
                                           offsets[i]));
        end

        // beyond the Gray counter's 512 states in one window, at the rate the fb_clk domain is timed at
        measure(1.0e12 / 763.0e6, 0.0, 256, 5);
        check(all_within(781, 782), "763 MHz counts 781 or 782 in 256 cycles");
        print_counts("763 MHz");

        // a slow clock, and back-to-back windows
        measure(REFERENCE_PERIOD_PS * 64.0 / 63.5, 300.0, 64, 10);
        check(all_within(63, 64) && total() >= 634 && total() <= 636,
              "63.5 edges a window read as 63 and 64 with nothing lost between windows");
        print_counts("63.5 edges a window");
        measure(1.0e12 / 100.0e6, 700.0, 256, 4);
        check(all_within(102, 103), "100 MHz counts 102 or 103 in 256 cycles");

        check(gray_steps > 1024 && gray_faults == 0, $sformatf("%0d Gray steps each change one bit", gray_steps));

        $display("errors = %0d", errors);
        $display("end of test");
        $finish;
    end

endmodule
