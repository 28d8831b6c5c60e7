// Reference clock source

module reference_source
    import txclk_model_pkg::*;
(
    input  real  first_edge_s,
    input  real  pause_from_s,
    input  real  pause_until_s,
    output logic ref_clk
);

    timeunit 1ps;
    timeprecision 1fs;

    real    period_s;
    real    rise;
    longint index;

    // Every edge is placed from the first one, so the period does not accumulate rounding.
    // A pause holds the clock low, and the edges resume on the same grid.
    initial begin
        ref_clk = 1'b0;
        index = 0;
        period_s = 1.0 / positive("reference_hz");
        while (first_edge_s < 0.0) @(first_edge_s);
        forever begin
            rise = first_edge_s + index * period_s;
            #(delay_to(rise));
            if (!(rise >= pause_from_s && rise < pause_until_s)) ref_clk = 1'b1;
            #(delay_to(rise + 0.5 * period_s));
            ref_clk = 1'b0;
            index++;
        end
    end

endmodule
