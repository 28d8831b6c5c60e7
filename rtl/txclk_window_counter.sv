// Reference window counter

module txclk_window_counter #(
    parameter int STEP_WIDTH   = 9,
    parameter int COUNT_WIDTH  = 10,
    parameter int LENGTH_WIDTH = 9
) (
    input  logic                    ref_clk,
    input  logic                    rst_n,
    input  logic                    run,
    input  logic [LENGTH_WIDTH-1:0] length,
    input  logic [STEP_WIDTH-1:0]   step,
    output logic                    done,
    output logic [COUNT_WIDTH-1:0]  count
);

    logic [COUNT_WIDTH-1:0]  total;
    logic [COUNT_WIDTH:0]    sum;
    logic [COUNT_WIDTH-1:0]  sum_saturated;
    logic [LENGTH_WIDTH-1:0] remaining;

    // add the step, saturating
    assign sum           = {1'b0, total} + (COUNT_WIDTH + 1)'(step);
    assign sum_saturated = sum[COUNT_WIDTH] ? '1 : sum[COUNT_WIDTH-1:0];

    // Sum one step per reference cycle, length steps a window. While run stays high the
    // windows follow each other with no gap, as the lock detector needs.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            total     <= '0;
            remaining <= '0;
            done      <= 1'b0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                total     <= '0;
                remaining <= length - 1'b1;
            end else if (remaining == '0) begin
                count     <= sum_saturated;
                done      <= 1'b1;
                total     <= '0;
                remaining <= length - 1'b1;
            end else begin
                total     <= sum_saturated;
                remaining <= remaining - 1'b1;
            end
        end
    end

endmodule
