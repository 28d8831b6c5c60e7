// Drift tracker model

module drift_tracker_model
    import txclk_model_pkg::*;
(
    input  logic        ref_clk,
    input  logic        hold,
    input  txclk_model_pkg::trajectory_t vctrl_path,
    input  real         supply_v,
    input  real         ramp_start_s,
    input  real         ramp_duration_s,
    output real         vdrift,
    output real         correction,
    output real         weight,
    output real         drift_offset_v,
    output int          tracker_step,
    output int          reference_edges
);

    timeunit 1ps;
    timeprecision 1fs;

    // The tracker's crossover is a few kHz, so a forward step at every reference edge is far
    // more exact than needed. Its output current is sampled at an edge and held until the next.
    bit     present_here;
    curve_t gm1;
    curve_t correction_near;
    curve_t correction_far;
    real    c_drift_f;
    real    offset_v;
    real    vmid_fraction;
    real    zero_v;
    real    g_a_per_v;
    real    release_tau_s;

    logic hold_seen;
    bit   running;
    real  last_s;
    real  output_a;
    real  release_s;

    function automatic void read_parameters();
        present_here = present("tracker_c_drift_f");
        if (!present_here) return;
        gm1 = read_curve("tracker_gm1_points", "tracker_gm1_dv_v", "tracker_gm1_a");
        correction_near = read_curve("tracker_vdrift_points", "tracker_vdrift_v", "tracker_correction_a");
        correction_far = read_curve("tracker_vdrift_points", "tracker_vdrift_v", "tracker_correction_far_a");
        c_drift_f = positive("tracker_c_drift_f");
        offset_v = finite("tracker_offset_v");
        vmid_fraction = positive("tracker_vmid_fraction");
        zero_v = finite("tracker_zero_v");
        g_a_per_v = positive("tracker_g_a_per_v");
        release_tau_s = present("tracker_release_tau_s") ? finite("tracker_release_tau_s") : 0.0;
        assert (release_tau_s >= 0.0) else $fatal(1, "tracker release time constant %g s is negative", release_tau_s);
        assert (vmid_fraction < 1.0) else $fatal(1, "tracker vmid fraction %g not below 1", vmid_fraction);
        assert (zero_v >= 0.0 && zero_v <= positive("vdd")) else $fatal(1, "tracker zero point %g V outside the rails", zero_v);
    endfunction

    initial begin
        read_parameters();
        hold_seen = 1'b0;
        running = 1'b0;
        last_s = 0.0;
        output_a = 0.0;
        release_s = 0.0;
        vdrift = present_here ? zero_v : 0.0;
        correction = 0.0;
        weight = 0.0;
        drift_offset_v = 0.0;
        tracker_step = 0;
        reference_edges = 0;
    end

    // Publish a new correction and weight, and wake the ring only when either moved.
    function automatic void publish(real next_correction, real next_weight);
        real next_offset = present_here ? next_correction / g_a_per_v : 0.0;
        correction = next_correction;
        if (next_offset != drift_offset_v || next_weight != weight) begin
            drift_offset_v = next_offset;
            weight = next_weight;
            tracker_step++;
        end
    endfunction

    function automatic real ramp_weight(real now);
        real w;
        if (ramp_start_s < 0.0) return 0.0;
        assert (ramp_duration_s > 0.0) else $fatal(1, "ramp duration %g s must be positive", ramp_duration_s);
        w = (now - ramp_start_s) / ramp_duration_s;
        return w < 0.0 ? 0.0 : w > 1.0 ? 1.0 : w;
    endfunction

    // The circuit switches the correction into isum, and turns gm1 on, through a slow R-C gate, so both
    // enter with the same first-order rise after a release.
    function automatic real entry(real now);
        if (release_tau_s <= 0.0) return 1.0;
        return 1.0 - $exp(-(now - release_s) / release_tau_s);
    endfunction

    // one forward step at a reference edge
    function automatic void step();
        real now = now_s();
        real w = ramp_weight(now);
        real next_correction = 0.0;
        real share;

        if (present_here && !hold) begin
            if (running) begin
                vdrift += output_a * (now - last_s) / c_drift_f;
                if (vdrift < 0.0) vdrift = 0.0;
                if (vdrift > supply_v) vdrift = supply_v;
            end
            share = entry(now);
            output_a = share * curve_at(gm1, value_at(vctrl_path, now) - vmid_fraction * supply_v - offset_v);
            last_s = now;
            running = 1'b1;
            next_correction = share * ((1.0 - w) * curve_at(correction_near, vdrift) + w * curve_at(correction_far, vdrift));
        end
        publish(next_correction, w);
        reference_edges++;
    endfunction

    // Hold resets vdrift to its zero point at once, and a release starts the steps at the
    // next reference edge.
    function automatic void update();
        if (hold == hold_seen) begin
            step();
            return;
        end
        hold_seen = hold;
        if (!present_here) return;
        running = 1'b0;
        if (hold) vdrift = zero_v;
        else release_s = now_s();
        publish(0.0, weight);
    endfunction

    always @(posedge ref_clk or hold) update();

endmodule
