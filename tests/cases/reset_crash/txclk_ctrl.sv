// Control logic stand-in that stops the simulation
// A deliberately broken test input for the reset test, which must fail when the simulation
// ends before the testbench does.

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

    // stop during reset
    initial begin
        #20000 $fatal(1, "stand-in stops the simulation");
    end

    assign reg_rdata  = 8'h00;
    assign band       = 4'h0;
    assign trim       = 4'h0;
    assign n_sel      = 2'b00;
    assign cal_en     = 1'b0;
    assign cal_sel    = 2'b01;
    assign pll_en     = 1'b0;
    assign pfd_rst    = 1'b1;
    assign div_rst    = 1'b1;
    assign drift_hold = 1'b1;
    assign lock       = 1'b0;
    assign fail       = 1'b0;

endmodule
