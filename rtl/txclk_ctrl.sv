// PLL control logic

module txclk_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [1:0] n_sel,
    output logic       cal_en,
    output logic [1:0] cal_sel,
    output logic       pll_en,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       drift_hold,
    output logic       lock,
    output logic       fail
);

    localparam int GRAY_WIDTH  = 9;
    localparam int COUNT_WIDTH = 10;

    logic                   ref_rst_n;
    logic                   fb_rst_n;
    logic [GRAY_WIDTH-1:0]  gray;
    logic [GRAY_WIDTH-1:0]  step;
    logic                   window_run;
    logic [8:0]             window_length;
    logic                   window_done;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   tracking;
    logic                   lock_held;
    logic                   loss_event;
    logic                   expired;
    logic                   expired_ref;
    logic                   ref_lost_event;
    logic                   start;
    logic [1:0]             n_sel_request;
    logic                   manual;
    logic                   auto_recal;
    logic [3:0]             band_setting;
    logic [3:0]             trim_setting;
    logic                   busy;
    logic                   cal_done;
    logic                   result_load;
    logic                   delta_load;
    logic [7:0]             delta;

    // reset release in each domain
    txclk_reset_sync ref_reset (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .sync_rst_n(ref_rst_n)
    );

    txclk_reset_sync fb_reset (
        .clk       (fb_clk),
        .rst_n     (rst_n),
        .sync_rst_n(fb_rst_n)
    );

    // feedback count
    txclk_gray_counter #(
        .WIDTH(GRAY_WIDTH)
    ) fb_counter (
        .fb_clk  (fb_clk),
        .fb_rst_n(fb_rst_n),
        .gray    (gray)
    );

    txclk_count_sampler #(
        .WIDTH(GRAY_WIDTH)
    ) sampler (
        .ref_clk(ref_clk),
        .rst_n  (ref_rst_n),
        .gray   (gray),
        .step   (step)
    );

    txclk_window_counter #(
        .STEP_WIDTH  (GRAY_WIDTH),
        .COUNT_WIDTH (COUNT_WIDTH),
        .LENGTH_WIDTH(9)
    ) window (
        .ref_clk(ref_clk),
        .rst_n  (ref_rst_n),
        .run    (window_run),
        .length (window_length),
        .step   (step),
        .done   (window_done),
        .count  (window_count)
    );

    // calibration and release
    txclk_sequencer #(
        .COUNT_WIDTH(COUNT_WIDTH)
    ) sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .start         (start),
        .n_sel_request (n_sel_request),
        .manual        (manual),
        .auto_recal    (auto_recal),
        .band_setting  (band_setting),
        .trim_setting  (trim_setting),
        .window_done   (window_done),
        .window_count  (window_count),
        .loss_event    (loss_event),
        .ref_lost_event(ref_lost_event),
        .locked        (lock_held),
        .window_run    (window_run),
        .window_length (window_length),
        .tracking      (tracking),
        .band          (band),
        .trim          (trim),
        .n_sel         (n_sel),
        .cal_en        (cal_en),
        .cal_sel       (cal_sel),
        .pll_en        (pll_en),
        .pfd_rst       (pfd_rst),
        .div_rst       (div_rst),
        .drift_hold    (drift_hold),
        .busy          (busy),
        .cal_done      (cal_done),
        .fail          (fail),
        .result_load   (result_load),
        .delta_load    (delta_load),
        .delta         (delta)
    );

    // lock and the reference watchdog
    txclk_lock_detect #(
        .COUNT_WIDTH(COUNT_WIDTH)
    ) lock_detect (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .tracking      (tracking),
        .window_done   (window_done),
        .window_count  (window_count),
        .ref_lost_event(ref_lost_event),
        .lock          (lock_held),
        .loss_event    (loss_event)
    );

    txclk_watchdog watchdog (
        .ref_clk       (ref_clk),
        .ref_rst_n     (ref_rst_n),
        .fb_clk        (fb_clk),
        .fb_rst_n      (fb_rst_n),
        .expired       (expired),
        .expired_ref   (expired_ref),
        .ref_lost_event(ref_lost_event)
    );

    // Gate lock with the watchdog's own fb_clk flop, because with the reference stopped
    // no reference-domain flop can clear it. STATUS reads the synchronised copy instead.
    assign lock = lock_held && !expired;

    // registers
    txclk_registers registers (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_re        (reg_re),
        .reg_rdata     (reg_rdata),
        .lock          (lock_held && !expired_ref),
        .fail          (fail),
        .busy          (busy),
        .cal_done      (cal_done),
        .drift_on      (!drift_hold),
        .loss_event    (loss_event),
        .ref_lost_event(ref_lost_event),
        .result_load   (result_load),
        .band_found    (band),
        .trim_found    (trim),
        .count_load    (window_done),
        .count_value   (window_count[7:0]),
        .delta_load    (delta_load),
        .delta_value   (delta),
        .start         (start),
        .n_sel_request (n_sel_request),
        .manual        (manual),
        .auto_recal    (auto_recal),
        .band_setting  (band_setting),
        .trim_setting  (trim_setting)
    );

endmodule
