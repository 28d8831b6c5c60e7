// Feedback count sampler

module txclk_count_sampler #(
    parameter int WIDTH = 9
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] step
);

    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sampled;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_previous;

    // Sample on the falling reference edge, half a period away from the rising edge at
    // which a locked fb_clk also rises, so that a locked loop counts exactly one edge
    // a period. The Gray bus crosses from the fb_clk domain here. At most one of its
    // bits moves at any instant, so two flops per bit give either the old or the new count.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta    <= '0;
            gray_sampled <= '0;
        end else begin
            gray_meta    <= gray;
            gray_sampled <= gray_meta;
        end
    end

    // convert to binary
    for (genvar i = 0; i < WIDTH; i++) begin : to_binary
        assign binary[i] = ^(gray_sampled >> i);
    end

    // Take the difference of successive samples on the rising edge. The path from the
    // falling-edge flops to here is a half-cycle path of 2 ns.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary_previous <= '0;
        end else begin
            binary_previous <= binary;
        end
    end

    assign step = binary - binary_previous;

endmodule
