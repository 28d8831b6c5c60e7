// Closed loop around the control logic

module txclk_loop
    import txclk_model_pkg::*;
(
    // register bus and reset
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,

    // controls set by a manual scenario in place of the logic
    input  bit         manual,
    input  logic [3:0] band_manual,
    input  logic [3:0] trim_manual,
    input  logic [1:0] n_sel_manual,
    input  logic       pll_en_manual,
    input  logic       pfd_rst_manual,
    input  logic       div_rst_manual,
    input  logic       cal_en_manual,
    input  logic [1:0] cal_sel_manual,

    // stimulus
    input  real        first_edge_s,
    input  real        pause_from_s,
    input  real        pause_until_s,
    input  real        supply_v,
    input  real        pin_hz,
    input  int         preset_count,
    input  real        preset_vctrl,
    input  real        preset_vc1,
    input  real        ramp_start_s,
    input  real        ramp_duration_s,

    // status and analog controls
    output logic       lock,
    output logic       fail,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [1:0] n_sel,
    output logic       cal_en,
    output logic [1:0] cal_sel,
    output logic       pll_en,
    output logic       pfd_rst,
    output logic       div_rst,
    output logic       drift_hold,

    // analog nets
    output logic        ref_clk,
    output logic        fb_clk,
    output logic        up,
    output logic        dn,
    output trajectory_t vctrl_path,
    output trajectory_t vc1_path,
    output real         next_rise_s,
    output real         vdrift,
    output real         correction,
    output real         weight,
    output int          reference_edges
);

    timeunit 1ps;
    timeprecision 1fs;

    // Delay every logic output to the analog models by a clock-to-output time, so that a
    // control that changes at a reference edge is never seen by the detector at that same edge.
    localparam real LOGIC_DELAY_PS = 30.0;

    // logic outputs
    logic [3:0] band_logic;
    logic [3:0] trim_logic;
    logic [1:0] n_sel_logic;
    logic       cal_en_logic;
    logic [1:0] cal_sel_logic;
    logic       pll_en_logic;
    logic       pfd_rst_logic;
    logic       div_rst_logic;
    logic       drift_hold_logic;

    // the same after the output delay
    logic [3:0] band_late;
    logic [3:0] trim_late;
    logic [1:0] n_sel_late;
    logic       cal_en_late;
    logic [1:0] cal_sel_late;
    logic       pll_en_late;
    logic       pfd_rst_late;
    logic       div_rst_late;
    logic       drift_hold_late;

    // analog nets inside the loop
    real pump_current;
    logic force_on;
    real force_v;
    real force_r;
    int  segment;
    real drift_offset_v;
    int  tracker_step;

    txclk_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .fb_clk    (fb_clk),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_re    (reg_re),
        .reg_rdata (reg_rdata),
        .band      (band_logic),
        .trim      (trim_logic),
        .n_sel     (n_sel_logic),
        .cal_en    (cal_en_logic),
        .cal_sel   (cal_sel_logic),
        .pll_en    (pll_en_logic),
        .pfd_rst   (pfd_rst_logic),
        .div_rst   (div_rst_logic),
        .drift_hold(drift_hold_logic),
        .lock      (lock),
        .fail      (fail)
    );

    initial begin
        {band_late, trim_late, n_sel_late, cal_sel_late} = '0;
        {cal_en_late, pll_en_late, pfd_rst_late, div_rst_late} = 4'b0011;
        drift_hold_late = 1'b1;
    end

    always @(band_logic) band_late <= #(LOGIC_DELAY_PS) band_logic;
    always @(trim_logic) trim_late <= #(LOGIC_DELAY_PS) trim_logic;
    always @(n_sel_logic) n_sel_late <= #(LOGIC_DELAY_PS) n_sel_logic;
    always @(cal_en_logic) cal_en_late <= #(LOGIC_DELAY_PS) cal_en_logic;
    always @(cal_sel_logic) cal_sel_late <= #(LOGIC_DELAY_PS) cal_sel_logic;
    always @(pll_en_logic) pll_en_late <= #(LOGIC_DELAY_PS) pll_en_logic;
    always @(pfd_rst_logic) pfd_rst_late <= #(LOGIC_DELAY_PS) pfd_rst_logic;
    always @(div_rst_logic) div_rst_late <= #(LOGIC_DELAY_PS) div_rst_logic;
    always @(drift_hold_logic) drift_hold_late <= #(LOGIC_DELAY_PS) drift_hold_logic;

    assign band    = manual ? band_manual : band_late;
    assign trim    = manual ? trim_manual : trim_late;
    assign n_sel   = manual ? n_sel_manual : n_sel_late;
    assign cal_en  = manual ? cal_en_manual : cal_en_late;
    assign cal_sel = manual ? cal_sel_manual : cal_sel_late;
    assign pll_en  = manual ? pll_en_manual : pll_en_late;
    assign pfd_rst = manual ? pfd_rst_manual : pfd_rst_late;
    assign div_rst = manual ? div_rst_manual : div_rst_late;

    // A manual run holds the tracker with its own force, because the logic stays idle and
    // would hold it throughout.
    assign drift_hold = manual ? cal_en_manual : drift_hold_late;

    reference_source reference (
        .first_edge_s (first_edge_s),
        .pause_from_s (pause_from_s),
        .pause_until_s(pause_until_s),
        .ref_clk      (ref_clk)
    );

    pfd_model detector (
        .ref_clk(ref_clk),
        .fb_clk (fb_clk),
        .rst    (pfd_rst),
        .up     (up),
        .dn     (dn)
    );

    pump_model pump (
        .up     (up),
        .dn     (dn),
        .trim   (trim),
        .current(pump_current)
    );

    vctrl_force_model force_model (
        .cal_en  (cal_en),
        .cal_sel (cal_sel),
        .force_on(force_on),
        .force_v (force_v),
        .force_r (force_r)
    );

    loop_filter_model loop_filter (
        .current     (pump_current),
        .force_on    (force_on),
        .force_v     (force_v),
        .force_r     (force_r),
        .preset_count(preset_count),
        .preset_vctrl(preset_vctrl),
        .preset_vc1  (preset_vc1),
        .vctrl_path  (vctrl_path),
        .vc1_path    (vc1_path),
        .segment     (segment)
    );

    drift_tracker_model drift_tracker (
        .ref_clk        (ref_clk),
        .hold           (drift_hold),
        .vctrl_path     (vctrl_path),
        .supply_v       (supply_v),
        .ramp_start_s   (ramp_start_s),
        .ramp_duration_s(ramp_duration_s),
        .vdrift         (vdrift),
        .correction     (correction),
        .weight         (weight),
        .drift_offset_v (drift_offset_v),
        .tracker_step   (tracker_step),
        .reference_edges(reference_edges)
    );

    oscillator_model oscillator (
        .pll_en        (pll_en),
        .band          (band),
        .n_sel         (n_sel),
        .div_rst       (div_rst),
        .vctrl_path    (vctrl_path),
        .segment       (segment),
        .supply_v      (supply_v),
        .pin_hz        (pin_hz),
        .drift_offset_v(drift_offset_v),
        .weight        (weight),
        .tracker_step  (tracker_step),
        .fb_clk        (fb_clk),
        .next_rise_s   (next_rise_s)
    );

endmodule
