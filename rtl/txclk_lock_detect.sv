// Lock detector

module txclk_lock_detect #(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   tracking,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] window_count,
    input  logic                   ref_lost_event,
    output logic                   lock,
    output logic                   loss_event
);

    localparam int WINDOW_TARGET = 64;

    // A ring off by e loses a count every 1/(64 e) windows, so six clean windows in a row
    // need e below 1/384 (0.26 %), and a ring held 0.3 % off never shows them.
    localparam int LOCK_WINDOWS = 6;

    logic [2:0] good_windows;

    // Set lock after LOCK_WINDOWS windows of exactly WINDOW_TARGET in a row. Any other
    // window, or a lost reference, clears it, and loss_event marks a clear of a set lock.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            good_windows <= '0;
            lock         <= 1'b0;
            loss_event   <= 1'b0;
        end else begin
            loss_event <= 1'b0;
            if (!tracking) begin
                good_windows <= '0;
                lock         <= 1'b0;
            end else if (ref_lost_event) begin
                good_windows <= '0;
                lock         <= 1'b0;
                loss_event   <= lock;
            end else if (window_done) begin
                if (window_count == COUNT_WIDTH'(WINDOW_TARGET)) begin
                    if (good_windows != 3'(LOCK_WINDOWS)) begin
                        good_windows <= good_windows + 1'b1;
                    end
                    if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                        lock <= 1'b1;
                    end
                end else begin
                    good_windows <= '0;
                    lock         <= 1'b0;
                    loss_event   <= lock;
                end
            end
        end
    end

endmodule
