// Control and status registers

module txclk_registers (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    // Writes ignore the reserved bits (CTRL 7:5, BAND and TRIM 7:4).
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    input  logic       lock,
    input  logic       fail,
    input  logic       busy,
    input  logic       cal_done,
    input  logic       drift_on,
    input  logic       loss_event,
    input  logic       ref_lost_event,
    input  logic       result_load,
    input  logic [3:0] band_found,
    input  logic [3:0] trim_found,
    input  logic       count_load,
    input  logic [7:0] count_value,
    input  logic       delta_load,
    input  logic [7:0] delta_value,
    output logic       start,
    output logic [1:0] n_sel_request,
    output logic       manual,
    output logic       auto_recal,
    output logic [3:0] band_setting,
    output logic [3:0] trim_setting
);

    localparam logic [7:0] ID_VALUE = 8'h71;

    localparam logic [3:0] ADDR_ID     = 4'h0;
    localparam logic [3:0] ADDR_CTRL   = 4'h1;
    localparam logic [3:0] ADDR_STATUS = 4'h2;
    localparam logic [3:0] ADDR_BAND   = 4'h3;
    localparam logic [3:0] ADDR_TRIM   = 4'h4;
    localparam logic [3:0] ADDR_COUNT  = 4'h5;
    localparam logic [3:0] ADDR_DELTA  = 4'h6;

    logic       loss_of_lock;
    logic       ref_lost;
    logic [7:0] last_count;
    logic [7:0] last_delta;
    logic [7:0] read_value;

    logic write_ctrl;
    logic write_status;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    // CTRL, BAND and TRIM
    // start is a one-cycle pulse. A calibration result overwrites BAND and TRIM even when
    // a bus write lands in the same cycle.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b0;
            n_sel_request <= '0;
            manual        <= 1'b0;
            auto_recal    <= 1'b0;
            band_setting  <= '0;
            trim_setting  <= '0;
        end else begin
            start <= write_ctrl && reg_wdata[0];
            if (write_ctrl) begin
                n_sel_request <= reg_wdata[2:1];
                manual        <= reg_wdata[3];
                auto_recal    <= reg_wdata[4];
            end
            if (result_load) begin
                band_setting <= band_found;
                trim_setting <= trim_found;
            end else begin
                if (reg_we && reg_addr == ADDR_BAND) begin
                    band_setting <= reg_wdata[3:0];
                end
                if (reg_we && reg_addr == ADDR_TRIM) begin
                    trim_setting <= reg_wdata[3:0];
                end
            end
        end
    end

    // STATUS sticky bits, write 1 to clear
    // A new event in the same cycle as the clearing write wins.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_of_lock <= 1'b0;
            ref_lost     <= 1'b0;
        end else begin
            if (loss_event) begin
                loss_of_lock <= 1'b1;
            end else if (write_status && reg_wdata[1]) begin
                loss_of_lock <= 1'b0;
            end
            if (ref_lost_event) begin
                ref_lost <= 1'b1;
            end else if (write_status && reg_wdata[2]) begin
                ref_lost <= 1'b0;
            end
        end
    end

    // COUNT and DELTA
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            last_count <= '0;
            last_delta <= '0;
        end else begin
            if (count_load) begin
                last_count <= count_value;
            end
            if (delta_load) begin
                last_delta <= delta_value;
            end
        end
    end

    // select the read data
    always_comb begin
        case (reg_addr)
            ADDR_ID:     read_value = ID_VALUE;
            ADDR_CTRL:   read_value = {3'b000, auto_recal, manual, n_sel_request, start};
            ADDR_STATUS: read_value = {1'b0, drift_on, cal_done, busy, fail, ref_lost, loss_of_lock, lock};
            ADDR_BAND:   read_value = {4'h0, band_setting};
            ADDR_TRIM:   read_value = {4'h0, trim_setting};
            ADDR_COUNT:  read_value = last_count;
            ADDR_DELTA:  read_value = last_delta;
            default:     read_value = 8'h00;
        endcase
    end

    // register the read data
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else if (reg_re) begin
            reg_rdata <= read_value;
        end
    end

endmodule
