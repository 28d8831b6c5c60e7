// Reference watchdog

module txclk_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    output logic expired,
    output logic expired_ref,
    output logic ref_lost_event
);

    // Flag a lost reference after this many fb_clk cycles without a beacon change.
    localparam int LIMIT = 16;

    logic [2:0] beacon_divider;
    logic       beacon;
    logic       beacon_fb;
    logic       beacon_last;
    logic [4:0] quiet_cycles;
    logic [4:0] quiet_next;
    logic       acknowledge;
    logic       acknowledge_fb;
    logic       expired_last;

    // Toggle the beacon every fourth reference cycle. A level of 16 ns is seen by any
    // divided clock above 62.5 MHz, the slowest in calibration included. At 763 MHz, the
    // rate the fb_clk domain is timed at, a change arrives within 13 of its cycles, and
    // only a divided clock above 1 GHz can pass LIMIT cycles without one.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            beacon_divider <= '0;
        end else begin
            beacon_divider <= beacon_divider + 1'b1;
        end
    end

    assign beacon = beacon_divider[2];

    // bring the beacon and the acknowledge into the fb_clk domain
    txclk_sync beacon_sync (
        .clk     (fb_clk),
        .rst_n   (fb_rst_n),
        .async_in(beacon),
        .sync_out(beacon_fb)
    );

    txclk_sync acknowledge_sync (
        .clk     (fb_clk),
        .rst_n   (fb_rst_n),
        .async_in(acknowledge),
        .sync_out(acknowledge_fb)
    );

    // count fb_clk cycles since the last beacon change
    assign quiet_next = (beacon_fb != beacon_last) ? 5'd0
                      : (quiet_cycles == 5'(LIMIT)) ? quiet_cycles
                      : quiet_cycles + 1'b1;

    // Clear expired only after the reference domain has acknowledged it. The lock output
    // is gated by expired, and that domain clears its own lock flag before it acknowledges,
    // so lock cannot come back for a moment when the reference returns.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            beacon_last  <= 1'b0;
            quiet_cycles <= '0;
            expired      <= 1'b0;
        end else begin
            beacon_last  <= beacon_fb;
            quiet_cycles <= quiet_next;
            if (quiet_next == 5'(LIMIT)) begin
                expired <= 1'b1;
            end else if (acknowledge_fb) begin
                expired <= 1'b0;
            end
        end
    end

    // bring expired back into the reference domain
    txclk_sync expired_sync (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .async_in(expired),
        .sync_out(expired_ref)
    );

    // acknowledge and mark the rising edge
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            expired_last <= 1'b0;
            acknowledge  <= 1'b0;
        end else begin
            expired_last <= expired_ref;
            acknowledge  <= expired_ref;
        end
    end

    assign ref_lost_event = expired_ref && !expired_last;

endmodule
