// Divided clock Gray counter

module txclk_gray_counter #(
    parameter int WIDTH = 9
) (
    input  logic             fb_clk,
    input  logic             fb_rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // Register the Gray code itself, not a decode of the binary count, because the
    // reference domain samples this bus at any moment and must never see a glitch.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
