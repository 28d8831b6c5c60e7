// Charge pump model

module pump_model
    import txclk_model_pkg::*;
(
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] trim,
    output real        current
);

    timeunit 1ps;
    timeprecision 1fs;

    // Each switch steers its own source, so the output is a sum of constant currents that
    // changes only at the detector's edges. The leakage flows at all times.
    real up_a[16];
    real dn_a[16];
    real leakage_a;
    bit  sources_read = 1'b0;

    function automatic void read_sources();
        for (int code = 0; code < 16; code++) begin
            up_a[code] = positive($sformatf("pump_up_a_%0d", code));
            dn_a[code] = positive($sformatf("pump_dn_a_%0d", code));
            assert (up_a[code] < 1e-3 && dn_a[code] < 1e-3)
                else $fatal(1, "pump current of trim %0d above 1 mA", code);
        end
        sources_read = 1'b1;
    endfunction

    initial begin
        leakage_a = finite("pump_leakage_a");
        assert (leakage_a > -1e-6 && leakage_a < 1e-6) else $fatal(1, "pump leakage %g A above 1 uA", leakage_a);
        current = leakage_a;
    end

    always @(up or dn or trim) begin
        if ((up || dn) && !sources_read) read_sources();
        current = leakage_a + (up ? up_a[trim] : 0.0) - (dn ? dn_a[trim] : 0.0);
    end

endmodule
