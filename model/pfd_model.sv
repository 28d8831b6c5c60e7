// Phase-frequency detector model

module pfd_model
    import txclk_model_pkg::*;
(
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic rst,
    output logic up,
    output logic dn
);

    timeunit 1ps;
    timeprecision 1fs;

    // Once both outputs are high they stay high for the reset overlap after the later
    // edge, and edges that arrive while the flip-flops are held in reset are lost.
    real overlap_s;
    bit  clearing;
    int  generation;

    initial begin
        overlap_s = positive("pfd_overlap_s");
        assert (overlap_s < 1e-9) else $fatal(1, "reset overlap %g s above 1 ns", overlap_s);
        up = 1'b0;
        dn = 1'b0;
        clearing = 1'b0;
        generation = 0;
        ref_last = 1'b0;
        fb_last = 1'b0;
    end

    function automatic void clear_after_overlap();
        if (!(up && dn) || clearing) return;
        clearing = 1'b1;
        fork
            begin
                automatic int armed = generation;
                #(overlap_s * 1e12);
                if (armed == generation) begin
                    up = 1'b0;
                    dn = 1'b0;
                    clearing = 1'b0;
                end
            end
        join_none
    endfunction

    logic ref_last;
    logic fb_last;

    always @(ref_clk or fb_clk or rst) begin
        if (rst) begin
            generation++;
            clearing = 1'b0;
            up = 1'b0;
            dn = 1'b0;
        end else if (!clearing) begin
            if (ref_clk && !ref_last) up = 1'b1;
            if (fb_clk && !fb_last) dn = 1'b1;
            clear_after_overlap();
        end
        ref_last = ref_clk;
        fb_last = fb_clk;
    end

endmodule
