// Control voltage force model

module vctrl_force_model
    import txclk_model_pkg::*;
(
    input  logic       cal_en,
    input  logic [1:0] cal_sel,
    output logic       force_on,
    output real        force_v,
    output real        force_r
);

    timeunit 1ps;
    timeprecision 1fs;

    // The buffered tap drives vctrl and vc1 each through its own switch, so the filter sees
    // one resistance to the tap on both nodes.
    real taps[3];
    bit  taps_read = 1'b0;

    function automatic void read_taps();
        real vdd = positive("vdd");
        for (int tap = 0; tap < 3; tap++) taps[tap] = positive($sformatf("taps_v_%0d", tap));
        assert (taps[0] < taps[1] && taps[1] < taps[2] && taps[2] < vdd)
            else $fatal(1, "taps %g, %g, %g V not rising inside the rails", taps[0], taps[1], taps[2]);
        force_r = positive("force_resistance_ohm");
        taps_read = 1'b1;
    endfunction

    initial begin
        force_on = 1'b0;
        force_v = 0.0;
        force_r = 1.0;
    end

    // cal_sel[0] takes the middle tap, else cal_sel[1] takes the high tap over the low
    always @(cal_en or cal_sel) begin
        if (cal_en && !taps_read) read_taps();
        if (cal_en) force_v = cal_sel[0] ? taps[1] : cal_sel[1] ? taps[2] : taps[0];
        force_on = cal_en;
    end

endmodule
