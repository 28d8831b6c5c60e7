// Closed-loop model harness

module txclk_model_top;

    import txclk_model_pkg::*;

    timeunit 1ps;
    timeprecision 1fs;

    // register bus and reset
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic       reg_re = 1'b0;
    logic [7:0] reg_rdata;

    // controls set by a manual scenario in place of the logic
    bit         manual = 1'b0;
    logic [3:0] band_manual = 4'd0;
    logic [3:0] trim_manual = 4'd0;
    logic [1:0] n_sel_manual = 2'd0;
    logic       pll_en_manual = 1'b0;
    logic       pfd_rst_manual = 1'b1;
    logic       div_rst_manual = 1'b1;
    logic       cal_en_manual = 1'b0;
    logic [1:0] cal_sel_manual = 2'b01;

    // status and analog controls
    logic       lock;
    logic       fail;
    logic [3:0] band;
    logic [3:0] trim;
    logic [1:0] n_sel;
    logic       cal_en;
    logic [1:0] cal_sel;
    logic       pll_en;
    logic       pfd_rst;
    logic       div_rst;
    logic       drift_hold;

    // analog nets
    logic        ref_clk;
    logic        fb_clk;
    logic        up;
    logic        dn;
    trajectory_t vctrl_path;
    trajectory_t vc1_path;
    real         next_rise_s;

    // stimulus
    real first_edge_s = -1.0;
    real pause_from_s = -1.0;
    real pause_until_s = -1.0;
    real supply_v;
    real pin_hz = 0.0;
    int  preset_count = 0;
    real preset_vctrl = 0.0;
    real preset_vc1 = 0.0;
    real ramp_start_s = -1.0;
    real ramp_duration_s = 0.0;

    // tracker and temperature
    real vdrift;
    real correction;
    real weight;
    int  reference_edges;

    txclk_loop loop (.*);

    // log
    int  log_file;
    bit  recording = 1'b0;
    real period_s;

    function automatic string stamp();
        return $sformatf("%.3f", $realtime);
    endfunction

    always @(lock or fail or band or trim or n_sel or pll_en or div_rst or pfd_rst or cal_en or cal_sel or drift_hold) begin
        if (log_file != 0) begin
            $fdisplay(log_file, "state %s lock %0d fail %0d band %0d trim %0d n_sel %0d pll_en %0d div_rst %0d pfd_rst %0d cal_en %0d cal_sel %0d drift_hold %0d",
                      stamp(), lock, fail, band, trim, n_sel, pll_en, div_rst, pfd_rst, cal_en, cal_sel, drift_hold);
        end
    end

    // Window results are read inside the logic, because COUNT alone cannot tell two equal
    // windows apart.
    always @(negedge ref_clk) begin
        if (loop.dut.window_done) begin
            $fdisplay(log_file, "window %s count %0d length %0d tracking %0d band %0d cal_sel %0d",
                      stamp(), loop.dut.window_count, loop.dut.window_length, loop.dut.tracking, band, cal_sel);
        end
    end

    // Watch the tracker every few reference edges. The block follows the tracker's own step at
    // each edge, so it logs vdrift after that step, and it sees lock as the edge sampled it.
    int  watch_cycles = 0;
    int  watch_count = 0;
    real watch_reference_s = -1.0;
    real watch_error_s = 0.0;
    real watch_low_v = 0.0;
    real watch_high_v = 0.0;
    bit  watch_unlocked = 1'b0;

    function automatic void watch_clear();
        watch_count = 0;
        watch_error_s = 0.0;
        watch_low_v = 1e9;
        watch_high_v = -1e9;
        watch_unlocked = 1'b0;
    endfunction

    function automatic void watch_edge();
        real v = value_at(vctrl_path, now_s());
        watch_reference_s = now_s();
        if (v < watch_low_v) watch_low_v = v;
        if (v > watch_high_v) watch_high_v = v;
        if (!lock) watch_unlocked = 1'b1;
        watch_count++;
        if (watch_count < watch_cycles) return;
        $fdisplay(log_file, "watch %s weight %.9f vctrl %.9f vdrift %.9f correction %.6e phase_error %.6e vctrl_low %.9f vctrl_high %.9f lock_low %0d",
                  stamp(), weight, v, vdrift, correction, watch_error_s, watch_low_v, watch_high_v, watch_unlocked);
        watch_clear();
    endfunction

    // A feedback edge is paired with the nearer reference edge of the grid.
    function automatic void watch_feedback();
        real error;
        if (watch_reference_s < 0.0) return;
        error = now_s() - watch_reference_s;
        if (error > 0.5 * period_s) error -= period_s;
        if (magnitude(error) > watch_error_s) watch_error_s = magnitude(error);
    endfunction

    always @(reference_edges) if (watch_cycles > 0) watch_edge();

    always @(posedge ref_clk) if (recording) $fdisplay(log_file, "ref %s", stamp());
    always @(posedge fb_clk) begin
        if (recording) $fdisplay(log_file, "fb %s", stamp());
        if (watch_cycles > 0) watch_feedback();
    end
    always @(up) if (recording) $fdisplay(log_file, "up %s %0d", stamp(), up);
    always @(dn) if (recording) $fdisplay(log_file, "dn %s %0d", stamp(), dn);

    // bus cycles, driven half a period away from the edge that samples them
    task automatic bus_write(logic [3:0] address, logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        $fdisplay(log_file, "write %s address %0d data %0d", stamp(), address, data);
    endtask

    task automatic bus_read(logic [3:0] address);
        @(negedge ref_clk);
        reg_addr = address;
        reg_re = 1'b1;
        @(negedge ref_clk);
        reg_re = 1'b0;
        $fdisplay(log_file, "read %s address %0d data %0d", stamp(), address, reg_rdata);
    endtask

    task automatic wait_cycles(real cycles);
        #(cycles * period_s * 1e12);
    endtask

    function automatic int word_count(string line);
        int  count = 0;
        bit  in_word = 1'b0;
        byte character;
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
                in_word = 1'b0;
            end else if (!in_word) begin
                in_word = 1'b1;
                count++;
            end
        end
        return count;
    endfunction

    function automatic int arguments(string command);
        case (command)
            "release_divider", "probe": return 0;
            "write", "preset": return 2;
            "manual": return 3;
            default: return 1;
        endcase
    endfunction

    // scenario commands, one a line
    initial begin
        string path;
        string line;
        string command;
        real   first;
        real   second;
        real   third;
        int    fields;
        int    scenario_file;
        int    line_number;
        real   limit_s;
        real   until_s;

        if (!$value$plusargs("scenario=%s", path)) $fatal(1, "no +scenario=FILE given");
        scenario_file = $fopen(path, "r");
        if (scenario_file == 0) $fatal(1, "cannot open the scenario %s", path);
        if (!$value$plusargs("log=%s", path)) $fatal(1, "no +log=FILE given");
        log_file = $fopen(path, "w");
        if (log_file == 0) $fatal(1, "cannot write the log %s", path);
        supply_v = positive("vdd");
        line_number = 0;
        period_s = 1.0 / positive("reference_hz");

        // stop a run that outlives its scenario
        if ($value$plusargs("time_limit_s=%g", limit_s)) begin
            fork
                begin
                    #(limit_s * 1e12);
                    $fatal(1, "time limit of %g s reached", limit_s);
                end
            join_none
        end

        while ($fgets(line, scenario_file) > 0) begin
            line_number++;
            // Pad the line, because Verilator's $sscanf gives -1 for a line that ends before its format.
            fields = word_count(line);
            if (fields == 0) continue;
            void'($sscanf({line, " 0 0 0"}, "%s %g %g %g", command, first, second, third));
            if (fields - 1 != arguments(command)) begin
                $fatal(1, "scenario line %0d: %s takes %0d numbers: %s", line_number, command, arguments(command), line);
            end
            $fdisplay(log_file, "command %s %s", stamp(), command);
            case (command)
                "reference": first_edge_s = first;
                "reset": begin
                    rst_n = 1'b0;
                    wait_cycles(first);
                    @(negedge ref_clk);
                    rst_n = 1'b1;
                    $fdisplay(log_file, "reset_release %s", stamp());
                end
                "write": bus_write(4'(int'(first)), 8'(int'(second)));
                "read": bus_read(4'(int'(first)));
                "run": wait_cycles(first);
                "run_until_lock": begin
                    for (int cycle = 0; cycle < int'(first) && !lock; cycle++) wait_cycles(1.0);
                end
                "wait_lock": begin
                    // return at the rise itself, or at the first reference edge past the limit
                    until_s = now_s() + first * period_s;
                    while (!lock && now_s() < until_s) @(lock or posedge ref_clk);
                end
                "ramp": begin
                    assert (first > 0.0) else $fatal(1, "ramp duration %g s must be positive", first);
                    ramp_duration_s = first;
                    ramp_start_s = now_s();
                end
                "watch": begin
                    assert (first >= 1.0 && first == $floor(first)) else $fatal(1, "watch takes a whole number of cycles, not %g", first);
                    watch_clear();
                    watch_cycles = int'(first);
                end
                "pause_reference": begin
                    pause_from_s = now_s();
                    pause_until_s = now_s() + first;
                end
                "pin": pin_hz = first;
                "supply": supply_v = first;
                "record": recording = first != 0.0;
                "manual": begin
                    manual = 1'b1;
                    band_manual = 4'(int'(first));
                    trim_manual = 4'(int'(second));
                    n_sel_manual = 2'(int'(third));
                    pll_en_manual = 1'b1;
                end
                "preset": begin
                    preset_vctrl = first;
                    preset_vc1 = second;
                    preset_count++;
                end
                "release_divider": div_rst_manual = 1'b0;
                "force": begin
                    // tap 0, 1 or 2 as low, middle or high, and -1 for off
                    cal_en_manual = first >= 0.0;
                    cal_sel_manual = first == 2.0 ? 2'b10 : first == 1.0 ? 2'b01 : 2'b00;
                end
                "wait_release": begin
                    for (int cycle = 0; cycle < int'(first) && pfd_rst; cycle++) wait_cycles(1.0);
                end
                "phase_step": begin
                    // Place the first reference edge ahead of the next divider edge, or of the one
                    // after it where the detector could not be released 1 ns before.
                    #0;
                    assert (manual && !div_rst_manual && next_rise_s > 0.0)
                        else $fatal(1, "phase_step needs a manual run with the divider released");
                    if (next_rise_s - first < now_s() + 1e-9) @(posedge fb_clk);
                    assert (next_rise_s - first > now_s() + 1e-9) else $fatal(1, "phase step %g s too long", first);
                    first_edge_s = next_rise_s - first;
                    #(delay_to(first_edge_s - 1e-9));
                    pfd_rst_manual = 1'b0;
                end
                "probe": begin
                    $fdisplay(log_file, "probe %s vctrl %.9f vc1 %.9f", stamp(),
                              value_at(vctrl_path, now_s()), value_at(vc1_path, now_s()));
                end
                default: $fatal(1, "scenario line %0d: unknown command %s", line_number, command);
            endcase
        end
        $fdisplay(log_file, "complete %s", stamp());
        $fclose(log_file);
        $finish;
    end

endmodule
