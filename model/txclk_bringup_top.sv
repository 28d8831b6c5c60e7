// Bring-up harness

module txclk_bringup_top
    import txclk_model_pkg::*;
(
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    output logic       ref_clk,
    output logic       lock,
    output logic       fail
);

    timeunit 1ps;
    timeprecision 1fs;

    localparam real FIRST_EDGE_S = 1e-9;

    real first_edge_s = -1.0;
    real supply_v;

    // Only the register bus, the reference and the status reach C++.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0]  band;
    logic [3:0]  trim;
    logic [1:0]  n_sel;
    logic        cal_en;
    logic [1:0]  cal_sel;
    logic        pll_en;
    logic        pfd_rst;
    logic        div_rst;
    logic        drift_hold;
    logic        fb_clk;
    logic        up;
    logic        dn;
    trajectory_t vctrl_path;
    trajectory_t vc1_path;
    real         next_rise_s;
    real         vdrift;
    real         correction;
    real         weight;
    int          reference_edges;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        supply_v = positive("vdd");
        first_edge_s = FIRST_EDGE_S;
    end

    txclk_loop loop (
        .rst_n          (rst_n),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_we         (reg_we),
        .reg_re         (reg_re),
        .reg_rdata      (reg_rdata),
        .manual         (1'b0),
        .band_manual    (4'd0),
        .trim_manual    (4'd0),
        .n_sel_manual   (2'd0),
        .pll_en_manual  (1'b0),
        .pfd_rst_manual (1'b1),
        .div_rst_manual (1'b1),
        .cal_en_manual  (1'b0),
        .cal_sel_manual (2'b01),
        .first_edge_s   (first_edge_s),
        .pause_from_s   (-1.0),
        .pause_until_s  (-1.0),
        .supply_v       (supply_v),
        .pin_hz         (0.0),
        .preset_count   (0),
        .preset_vctrl   (0.0),
        .preset_vc1     (0.0),
        .ramp_start_s   (-1.0),
        .ramp_duration_s(0.0),
        .lock           (lock),
        .fail           (fail),
        .band           (band),
        .trim           (trim),
        .n_sel          (n_sel),
        .cal_en         (cal_en),
        .cal_sel        (cal_sel),
        .pll_en         (pll_en),
        .pfd_rst        (pfd_rst),
        .div_rst        (div_rst),
        .drift_hold     (drift_hold),
        .ref_clk        (ref_clk),
        .fb_clk         (fb_clk),
        .up             (up),
        .dn             (dn),
        .vctrl_path     (vctrl_path),
        .vc1_path       (vc1_path),
        .next_rise_s    (next_rise_s),
        .vdrift         (vdrift),
        .correction     (correction),
        .weight         (weight),
        .reference_edges(reference_edges)
    );

endmodule
