// Lock, watchdog and register testbench
`timescale 1ps / 1fs

module txclk_lock_tb;

    localparam real REFERENCE_PERIOD_PS = 4000.0;
    localparam logic [3:0] ADDR_ID = 4'h0;
    localparam logic [3:0] ADDR_CTRL = 4'h1;
    localparam logic [3:0] ADDR_STATUS = 4'h2;
    localparam logic [3:0] ADDR_BAND = 4'h3;
    localparam logic [3:0] ADDR_TRIM = 4'h4;
    localparam logic [3:0] ADDR_COUNT = 4'h5;
    localparam logic [7:0] MANUAL = 8'h08;
    localparam logic [7:0] AUTO_RECAL = 8'h10;
    localparam logic [7:0] START = 8'h01;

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

    int    errors = 0;
    bit    ref_running = 1'b1;
    real   fb_period_ps = REFERENCE_PERIOD_PS;
    real   fb_offset_ps = 300.0;
    int    skip_pulses = 0;
    int    extra_pulses = 0;
    string scenario = "lock";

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

    // reference at 250 MHz, stopped where ref_running is cleared
    always #(REFERENCE_PERIOD_PS / 2.0) if (ref_running) ref_clk = ~ref_clk;

    // Run the divided clock free at fb_period_ps, started fb_offset_ps after the reference
    // edge that follows the divider's release, so that it keeps running if the reference stops.
    always begin : feedback
        fb_clk = 1'b0;
        wait (div_rst === 1'b0);
        @(posedge ref_clk);
        #(fb_offset_ps);
        forever begin
            if (skip_pulses > 0) begin
                skip_pulses--;
                #(fb_period_ps);
            end else if (extra_pulses > 0) begin
                extra_pulses--;
                fb_clk = 1'b1;
                #(fb_period_ps / 2.0) fb_clk = 1'b0;
                #(fb_period_ps / 8.0) fb_clk = 1'b1;
                #(fb_period_ps / 8.0) fb_clk = 1'b0;
                #(fb_period_ps / 4.0);
            end else begin
                fb_clk = 1'b1;
                #(fb_period_ps / 2.0) fb_clk = 1'b0;
                #(fb_period_ps / 2.0);
            end
        end
    end

    always @(posedge div_rst) disable feedback;

    // window results in tracking
    int windows = 0;
    int calibration_windows = 0;
    always @(posedge ref_clk) begin
        if (dut.window_done && dut.tracking) begin
            windows++;
        end
        if (dut.window_done && dut.sequencer.busy) begin
            calibration_windows++;
        end
    end

    task automatic wait_windows(input int count);
        int target;
        target = windows + count;
        while (windows < target) begin
            @(posedge ref_clk);
        end
        @(negedge ref_clk);
    endtask

    // The first window in tracking counts short, because this divided clock restarts one
    // reference edge after div_rst falls, so lock counting starts after it.
    task automatic wait_acquisition();
        wait_windows(1);
        windows = 0;
    endtask

    task automatic wait_tracking();
        while (!dut.tracking) begin
            @(posedge ref_clk);
        end
    endtask

    logic [7:0] value;
    realtime    start_time;
    realtime    release_time;
    realtime    pulse_time;
    realtime    pulse_end_time;
    realtime    stop_time;
    realtime    resume_time;
    realtime    lock_drop_time;
    realtime    relock_time;

    // manual start at band 7, trim 6 and N = 16, then six windows to lock
    task automatic start_and_lock(input logic [7:0] ctrl_extra);
        write_register(ADDR_BAND, 8'h07);
        write_register(ADDR_TRIM, 8'h06);
        write_register(ADDR_CTRL, MANUAL | ctrl_extra | 8'h04 | START);
        wait_tracking();
        wait_acquisition();
        wait_windows(5);
        check(!lock, "no lock after five windows of 64");
        wait_windows(1);
        check(lock, "lock after six windows of 64");
    endtask

    task automatic expect_loss(input string cause);
        wait_windows(1);
        check(!lock, {"lock cleared by ", cause});
        read_register(ADDR_STATUS, value);
        check(value[1] && !value[0], {"STATUS shows loss_of_lock after ", cause});
        write_register(ADDR_STATUS, 8'h00);
        read_register(ADDR_STATUS, value);
        check(value[1], "a write of 0 leaves loss_of_lock set");
        write_register(ADDR_STATUS, 8'h02);
        read_register(ADDR_STATUS, value);
        check(!value[1], "a write of 1 clears loss_of_lock");
    endtask

    // lock rising between a reference stop and 50 cycles after its return
    bit watch_lock = 1'b0;
    int early_locks = 0;
    always @(posedge lock) if (watch_lock) early_locks++;

    // Stop at a chosen beacon phase. Just after a beacon change (phase 0) the watchdog takes
    // longest to fire. Just before one (phase 3) the returning reference changes the beacon on
    // its first edge and the watchdog clears as early as it can.
    task automatic stop_reference(input realtime length_ps, input logic [1:0] beacon_phase);
        @(negedge ref_clk);
        while (dut.watchdog.beacon_divider[1:0] != beacon_phase) begin
            @(negedge ref_clk);
        end
        ref_running = 1'b0;
        watch_lock = 1'b1;
        early_locks = 0;
        stop_time = $realtime;
        lock_drop_time = 0;
        fork
            begin
                @(negedge lock);
                lock_drop_time = $realtime;
            end
            #(length_ps);
        join_any
        #(stop_time + length_ps - $realtime);
        disable fork;
        ref_running = 1'b1;
        resume_time = $realtime;
        repeat (50) @(posedge ref_clk);
        watch_lock = 1'b0;
        check(early_locks == 0, "lock does not return for a moment with the reference");
    endtask

    // release order and the first lock
    task automatic scenario_lock();
        write_register(ADDR_BAND, 8'h07);
        write_register(ADDR_TRIM, 8'h06);
        write_register(ADDR_CTRL, MANUAL | 8'h04 | START);
        start_time = $realtime;
        @(posedge pll_en);
        @(negedge div_rst);
        release_time = $realtime;
        check(pfd_rst && cal_en && cal_sel == 2'b01,
              "the divider runs first, with the detector in reset and the middle tap forced");
        check(release_time - start_time >= 64 * REFERENCE_PERIOD_PS,
              "the divider stays in reset for the 64-cycle bias wait");
        @(posedge div_rst);
        pulse_time = $realtime;
        check(pfd_rst && cal_en && cal_sel == 2'b01, "div_rst pulses with the middle tap forced");
        @(negedge div_rst);
        pulse_end_time = $realtime;
        check(pulse_end_time - pulse_time == REFERENCE_PERIOD_PS, "div_rst pulses for one cycle");
        #1;
        check(!pfd_rst && !cal_en, "pfd_rst and cal_en fall with the end of the pulse");
        check(band == 4'd7 && trim == 4'd6 && n_sel == 2'd2, "manual mode drives BAND, TRIM and n_sel");
        check(calibration_windows == 0, "manual mode counts no calibration window");
        wait_acquisition();
        wait_windows(5);
        check(!lock, "no lock after five windows of 64");
        wait_windows(1);
        check(lock, "lock after six windows of 64");
        read_register(ADDR_COUNT, value);
        check(value == 8'd64, "COUNT reads 64 in lock");
        read_register(ADDR_STATUS, value);
        check(value[0] && value[5] && !value[4], "STATUS shows lock and cal_done, not busy");
    endtask

    // clear on 63 and 65, and no false clear
    task automatic scenario_clear();
        start_and_lock(8'h00);
        skip_pulses = 1;
        expect_loss("a window of 63");
        wait_windows(6);
        check(lock, "lock again after six more windows of 64");
        extra_pulses = 1;
        expect_loss("a window of 65");
        wait_windows(6);
        check(lock, "lock again after the window of 65");
        fork
            begin
                @(negedge lock);
                check(0, "lock stays set through 100 clean windows");
            end
            wait_windows(100);
        join_any
        disable fork;
        check(lock, "lock holds over 100 windows of 64");
        read_register(ADDR_STATUS, value);
        check(!value[1], "no loss_of_lock over 100 windows of 64");
    endtask

    // auto_recal on a window miss
    task automatic scenario_auto_recal();
        start_and_lock(AUTO_RECAL);
        skip_pulses = 1;
        @(negedge lock);
        repeat (3) @(posedge ref_clk);
        check(dut.sequencer.busy && div_rst, "loss of lock with auto_recal starts a calibration");
        wait_tracking();
        wait_acquisition();
        wait_windows(6);
        check(lock, "lock again after the new calibration");
    endtask

    // stopped reference, without and with auto_recal
    task automatic scenario_watchdog();
        start_and_lock(8'h00);
        stop_reference(1.0e6, 2'd0);
        check(lock_drop_time > 0 && lock_drop_time - stop_time <= 100.0e3,
              "lock drops within 100 ns of the reference stopping");
        $display("lock dropped %0.1f ns after the reference stopped", (lock_drop_time - stop_time) / 1.0e3);
        check(!lock, "lock stays clear when the reference returns");
        read_register(ADDR_STATUS, value);
        check(value[2] && value[1], "STATUS shows ref_lost and loss_of_lock");
        write_register(ADDR_STATUS, 8'h06);
        read_register(ADDR_STATUS, value);
        check(!value[2] && !value[1], "a write of 1 clears ref_lost and loss_of_lock");
        check(dut.tracking && !dut.sequencer.busy, "without auto_recal the loop keeps tracking");
        wait_windows(7);
        check(lock, "lock again without a calibration");

        write_register(ADDR_CTRL, MANUAL | AUTO_RECAL | 8'h04);
        stop_reference(1.0e6, 2'd3);
        check(lock_drop_time > 0 && lock_drop_time - stop_time <= 100.0e3,
              "lock drops within 100 ns of the second stop");
        $display("lock dropped %0.1f ns after the second stop", (lock_drop_time - stop_time) / 1.0e3);
        check(dut.sequencer.busy, "with auto_recal a lost reference starts a calibration");
        @(posedge lock);
        relock_time = $realtime;
        $display("lock again %0.2f us after the reference returned", (relock_time - resume_time) / 1.0e6);
        check(relock_time - resume_time <= 10.0e6, "lock again within 10 us with auto_recal");
    endtask

    // a lost reference during calibration restarts it
    task automatic scenario_calibration_restart();
        write_register(ADDR_CTRL, MANUAL | START);
        @(negedge div_rst);
        stop_reference(200.0e3, 2'd0);
        repeat (8) @(posedge ref_clk);
        check(div_rst && dut.sequencer.busy, "a lost reference during calibration restarts it from the bias wait");
        read_register(ADDR_STATUS, value);
        check(value[2] && !value[1], "STATUS shows ref_lost and no loss_of_lock");
        wait_tracking();
        wait_acquisition();
        wait_windows(6);
        check(lock, "lock after the restarted calibration");
    endtask

    // largest count of fb_clk cycles without a beacon change
    int most_quiet = 0;
    always @(posedge fb_clk) begin
        if (int'(dut.watchdog.quiet_cycles) > most_quiet) begin
            most_quiet = int'(dut.watchdog.quiet_cycles);
        end
    end

    // No false watchdog at a slow divided clock or at the rate the fb_clk domain is timed at,
    // 1.1 times the fastest (693 MHz with a manual band 15 at N = 12).
    task automatic scenario_watchdog_quiet();
        fb_period_ps = 1.0e12 / 763.0e6;
        start_and_lock_attempt();
        most_quiet = 0;
        fork
            begin
                @(posedge dut.expired);
                check(0, "no watchdog alarm at 763 MHz");
            end
            repeat (2000) @(posedge ref_clk);
        join_any
        disable fork;
        $display("763 MHz: at most %0d fb_clk cycles without a beacon change", most_quiet);
        check(most_quiet <= 12, "a beacon change reaches the watchdog within 13 cycles at 763 MHz");
        fb_period_ps = 1.0e12 / 70.0e6;
        write_register(ADDR_CTRL, MANUAL | START);
        wait_tracking();
        fork
            begin
                @(posedge dut.expired);
                check(0, "no watchdog alarm at 70 MHz");
            end
            repeat (2000) @(posedge ref_clk);
        join_any
        disable fork;
        read_register(ADDR_STATUS, value);
        check(!value[2], "ref_lost stays clear with the reference running");
    endtask

    task automatic start_and_lock_attempt();
        write_register(ADDR_CTRL, MANUAL | START);
        wait_tracking();
    endtask

    // rings pinned slow by 0.3 % and 1 %
    int longest_run = 0;
    int lock_rises = 0;
    always @(posedge ref_clk) begin
        if (dut.tracking && int'(dut.lock_detect.good_windows) > longest_run) begin
            longest_run = int'(dut.lock_detect.good_windows);
        end
    end
    always @(posedge lock) lock_rises++;

    // A ring 0.3 % slow slips a count every 5.2 windows, so it shows runs of five windows of 64,
    // one short of lock, which makes this case sensitive to the lock rule.
    task automatic scenario_slow_ring();
        fb_period_ps = REFERENCE_PERIOD_PS / 0.997;
        start_and_lock_attempt();
        wait_windows(200);
        $display("0.3 %% slow: lock rose %0d times in 200 windows, longest run of 64s %0d windows", lock_rises,
                 longest_run);
        check(lock_rises == 0, "a ring 0.3 % slow never sets lock");
        check(longest_run == 5, "a ring 0.3 % slow counts five windows of 64 in a row");
        read_register(ADDR_STATUS, value);
        check(!value[0] && !value[1], "STATUS shows neither lock nor loss_of_lock at 0.3 % slow");
        fb_period_ps = REFERENCE_PERIOD_PS / 0.99;
        start_and_lock_attempt();
        lock_rises = 0;
        wait_windows(200);
        check(lock_rises == 0, "a ring 1 % slow never sets lock");
    endtask

    // DR13: an n_sel write while locked waits for start
    task automatic scenario_n_sel();
        start_and_lock(8'h00);
        write_register(ADDR_CTRL, MANUAL | 8'h06);
        read_register(ADDR_CTRL, value);
        check(value[2:1] == 2'd3, "CTRL reads back the new n_sel");
        wait_windows(8);
        check(n_sel == 2'd2 && lock, "an n_sel write while locked changes neither n_sel nor lock");
        write_register(ADDR_CTRL, MANUAL | 8'h06 | START);
        repeat (2) @(posedge ref_clk);
        check(n_sel == 2'd3, "n_sel takes the new value at start");
    endtask

    // drift_hold against cal_en, pll_en and fail at every falling edge, and the times of its edges
    bit      watch_drift = 1'b0;
    int      drift_conflicts = 0;
    int      drift_rises = 0;
    int      drift_falls = 0;
    realtime lock_rise_time;
    realtime cal_en_rise_time;
    realtime drift_rise_time;
    realtime drift_fall_time;
    always @(negedge ref_clk) begin
        if (watch_drift && !drift_hold && (cal_en || !pll_en || fail)) begin
            drift_conflicts++;
        end
    end
    always @(posedge lock) lock_rise_time = $realtime;
    always @(posedge cal_en) cal_en_rise_time = $realtime;
    always @(posedge drift_hold) begin
        drift_rise_time = $realtime;
        drift_rises++;
    end
    always @(negedge drift_hold) begin
        drift_fall_time = $realtime;
        drift_falls++;
    end

    // Wait for the edge after lock's rise, where drift_hold must fall.
    task automatic expect_release(input string after);
        @(posedge ref_clk);
        #1;
        check(!drift_hold && drift_fall_time - lock_rise_time == REFERENCE_PERIOD_PS,
              {"drift_hold falls one reference cycle after lock rises, ", after});
        read_register(ADDR_STATUS, value);
        check(value[6] && value[0], {"STATUS shows drift_on with lock, ", after});
    endtask

    task automatic expect_hold(input string cause);
        @(posedge cal_en);
        #1;
        check(drift_hold && drift_rise_time == cal_en_rise_time, {"drift_hold rises with cal_en at ", cause});
        read_register(ADDR_STATUS, value);
        check(!value[6] && value[4], {"STATUS shows drift_on clear while busy after ", cause});
    endtask

    // drift_hold through calibration, lock, loss of lock, new starts, reset and a failed calibration
    task automatic scenario_drift_hold();
        watch_drift = 1'b1;
        check(drift_hold, "drift_hold is high out of reset");
        read_register(ADDR_STATUS, value);
        check(!value[6], "STATUS shows drift_on clear out of reset");

        write_register(ADDR_BAND, 8'h07);
        write_register(ADDR_TRIM, 8'h06);
        write_register(ADDR_CTRL, MANUAL | 8'h04 | START);
        drift_rises = 0;
        drift_falls = 0;
        @(negedge cal_en);
        #1;
        check(drift_hold && !pfd_rst, "drift_hold stays high as cal_en falls and the detector is released");
        wait_acquisition();
        wait_windows(5);
        check(drift_hold && !lock, "drift_hold stays high through acquisition");
        read_register(ADDR_STATUS, value);
        check(!value[6], "STATUS shows drift_on clear during acquisition");
        wait_windows(1);
        check(lock && drift_hold, "drift_hold is still high in the cycle of lock's rise");
        expect_release("first lock");

        // loss of lock and a lost reference without auto_recal
        skip_pulses = 1;
        wait_windows(1);
        check(!lock && !drift_hold, "drift_hold stays low through a window of 63");
        wait_windows(6);
        check(lock && !drift_hold, "drift_hold stays low as lock returns");
        stop_reference(1.0e6, 2'd0);
        check(!lock && !drift_hold, "drift_hold stays low through a lost reference");
        read_register(ADDR_STATUS, value);
        check(value[6] && value[2] && value[1], "STATUS shows drift_on with ref_lost and loss_of_lock");
        wait_windows(7);
        check(lock && !drift_hold, "lock again with drift_hold low");
        check(drift_rises == 0 && drift_falls == 1, "drift_hold fell once and did not rise in tracking");

        // a new start and auto_recal's restart
        write_register(ADDR_CTRL, MANUAL | 8'h04 | START);
        expect_hold("a new start");
        wait_tracking();
        wait_acquisition();
        wait_windows(5);
        check(drift_hold && !lock, "drift_hold stays high until the next lock");
        wait_windows(1);
        expect_release("after a new start");
        write_register(ADDR_CTRL, MANUAL | AUTO_RECAL | 8'h04);
        skip_pulses = 1;
        expect_hold("auto_recal's restart");
        wait_tracking();
        wait_acquisition();
        wait_windows(6);
        expect_release("after auto_recal's restart");

        // reset while released
        @(negedge ref_clk);
        rst_n = 1'b0;
        #1;
        check(drift_hold, "drift_hold rises as soon as rst_n is asserted");
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // a ring too slow for band 15 fails the calibration
        fb_period_ps = REFERENCE_PERIOD_PS / 0.9;
        drift_falls = 0;
        write_register(ADDR_CTRL, 8'h04 | START);
        fork
            wait (fail === 1'b1);
            repeat (3000) @(posedge ref_clk);
        join_any
        disable fork;
        repeat (4) @(posedge ref_clk);
        read_register(ADDR_STATUS, value);
        check(fail && value[3] && !value[6], "STATUS shows fail with drift_on clear");
        check(drift_hold && drift_falls == 0, "drift_hold stays high from the start through the failed calibration");
        check(drift_conflicts == 0, "drift_hold is high whenever cal_en or fail is high or pll_en is low");
        $display("drift_hold: %0d cycles low while cal_en or fail was high or pll_en low", drift_conflicts);
    endtask

    // register block
    task automatic scenario_registers();
        read_register(ADDR_ID, value);
        check(value == 8'h71, "ID reads 0x71");
        for (int address = 7; address < 16; address++) begin
            read_register(4'(address), value);
            check(value == 8'h00, $sformatf("unused address %0d reads 0", address));
        end
        write_register(ADDR_BAND, 8'hF9);
        read_register(ADDR_BAND, value);
        check(value == 8'h09, "BAND keeps its four bits");
        write_register(ADDR_TRIM, 8'hA5);
        read_register(ADDR_TRIM, value);
        check(value == 8'h05, "TRIM keeps its four bits");
        write_register(ADDR_COUNT, 8'h55);
        read_register(ADDR_COUNT, value);
        check(value == 8'h00, "COUNT ignores writes");
        write_register(ADDR_CTRL, 8'h1E);
        read_register(ADDR_CTRL, value);
        check(value == 8'h1E, "CTRL reads back auto_recal, manual and n_sel");
        check(!dut.sequencer.busy && n_sel == 2'd0, "CTRL without start starts nothing");
        write_register(ADDR_CTRL, 8'h1F);
        read_register(ADDR_CTRL, value);
        check(value == 8'h1E, "start clears itself");
        read_register(ADDR_STATUS, value);
        check(value[4] && !value[5], "STATUS shows busy during calibration");
        check(band == 4'd9 && trim == 4'd5 && n_sel == 2'd3, "start takes BAND, TRIM and n_sel");
    endtask

    initial begin
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("fb_offset_ps=%f", fb_offset_ps));
        $display("scenario %s", scenario);

        // reset with a real falling edge
        #1 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        if (scenario == "lock") scenario_lock();
        else if (scenario == "clear") scenario_clear();
        else if (scenario == "auto_recal") scenario_auto_recal();
        else if (scenario == "watchdog") scenario_watchdog();
        else if (scenario == "watchdog_quiet") scenario_watchdog_quiet();
        else if (scenario == "n_sel") scenario_n_sel();
        else if (scenario == "slow_ring") scenario_slow_ring();
        else if (scenario == "calibration_restart") scenario_calibration_restart();
        else if (scenario == "registers") scenario_registers();
        else if (scenario == "drift_hold") scenario_drift_hold();
        else begin
            $display("FAIL: unknown scenario %s", scenario);
            errors++;
        end

        $display("errors = %0d", errors);
        $display("end of test");
        $finish;
    end

endmodule
