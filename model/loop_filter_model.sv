// Loop filter model

module loop_filter_model
    import txclk_model_pkg::*;
(
    input  real                      current,
    input  logic                     force_on,
    input  real                      force_v,
    input  real                      force_r,
    input  int                       preset_count,
    input  real                      preset_vctrl,
    input  real                      preset_vc1,
    output txclk_model_pkg::trajectory_t vctrl_path,
    output txclk_model_pkg::trajectory_t vc1_path,
    output int                       segment
);

    timeunit 1ps;
    timeprecision 1fs;

    // The two node voltages have an exact solution for a constant pump current and a fixed
    // force, so the state is only recomputed when one of them changes. Between changes a
    // timer wakes the filter where vctrl would cross a rail, where the pump then saturates.
    localparam real RAIL_MARGIN = 1e-3;
    localparam real RAIL_SNAP = 1e-6;
    localparam real LOOKAHEAD_S = 50e-9;

    real r_ohm;
    real c1_f;
    real c2_f;
    real vdd;
    bit  ready = 1'b0;

    // clamped at a rail, with its level, and the vc1 level that releases it
    bit  clamped = 1'b0;
    real clamp_level;
    real release_vc1;

    typedef enum {WAKE_INPUT, WAKE_RAIL, WAKE_RELEASE, WAKE_HORIZON} wake_t;

    int    epoch = 0;
    int    wake = 0;
    wake_t pending = WAKE_HORIZON;
    int    presets_seen = 0;
    real   last_update = -1.0;
    int    updates_now = 0;

    function automatic void read_parameters();
        r_ohm = positive("filter_r_ohm");
        c1_f = positive("filter_c1_f");
        c2_f = positive("filter_c2_f");
        vdd = positive("vdd");
        ready = 1'b1;
    endfunction

    function automatic real conductance();
        if (!force_on) return 0.0;
        assert (force_r > 0.0) else $fatal(1, "force resistance %g must be positive", force_r);
        return 1.0 / force_r;
    endfunction

    // net current into the vctrl node with vctrl held at level
    function automatic real node_current(real level, real vc1);
        return current + (vc1 - level) / r_ohm + conductance() * (force_v - level);
    endfunction

    // Solve the two nodes from vctrl = v and vc1 = u at time now.
    function automatic void solve_nodes(real now, real v, real u);
        real g = conductance();
        real total = c1_f + c2_f;
        real a11;
        real a12;
        real a21;
        real a22;
        real b1;
        real b2;
        real det;
        real half_trace;
        real root;
        real l1;
        real l2;
        real v_eq;
        real u_eq;
        real ev;
        real eu;
        real rate;
        real difference;
        real settled;
        real charge;

        vctrl_path = constant_trajectory(now, v);
        vc1_path = constant_trajectory(now, u);

        // vctrl held at a rail, vc1 relaxing toward it
        if (clamped) begin
            rate = -(1.0 / r_ohm + g) / c1_f;
            u_eq = (clamp_level / r_ohm + g * force_v) / (1.0 / r_ohm + g);
            vctrl_path.offset = clamp_level;
            vc1_path.offset = u_eq;
            vc1_path.second = u - u_eq;
            vc1_path.second_rate = rate;
            release_vc1 = clamp_level - r_ohm * (current + g * (force_v - clamp_level));
            return;
        end

        // Pump alone: the charge ramps and the node difference settles with one time constant.
        if (g == 0.0) begin
            rate = -total / (r_ohm * c1_f * c2_f);
            settled = current * r_ohm * c1_f / total;
            difference = v - u;
            charge = c2_f * v + c1_f * u;
            vctrl_path.offset = (charge + c1_f * settled) / total;
            vctrl_path.slope = current / total;
            vctrl_path.second = c1_f * (difference - settled) / total;
            vctrl_path.second_rate = rate;
            vc1_path.offset = (charge - c2_f * settled) / total;
            vc1_path.slope = current / total;
            vc1_path.second = -c2_f * (difference - settled) / total;
            vc1_path.second_rate = rate;
            return;
        end

        // Force on: two real eigenvalues about a fixed equilibrium.
        a11 = -(1.0 / r_ohm + g) / c2_f;
        a12 = 1.0 / (r_ohm * c2_f);
        a21 = 1.0 / (r_ohm * c1_f);
        a22 = -(1.0 / r_ohm + g) / c1_f;
        b1 = (current + g * force_v) / c2_f;
        b2 = g * force_v / c1_f;
        det = a11 * a22 - a12 * a21;
        half_trace = 0.5 * (a11 + a22);
        root = $sqrt(half_trace * half_trace - det);
        l1 = half_trace + root;
        l2 = half_trace - root;
        v_eq = -(a22 * b1 - a12 * b2) / det;
        u_eq = -(a11 * b2 - a21 * b1) / det;
        ev = v - v_eq;
        eu = u - u_eq;
        vctrl_path.offset = v_eq;
        vctrl_path.first = ((a11 - l2) * ev + a12 * eu) / (l1 - l2);
        vctrl_path.first_rate = l1;
        vctrl_path.second = -((a11 - l1) * ev + a12 * eu) / (l1 - l2);
        vctrl_path.second_rate = l2;
        vc1_path.offset = u_eq;
        vc1_path.first = (a21 * ev + (a22 - l2) * eu) / (l1 - l2);
        vc1_path.first_rate = l1;
        vc1_path.second = -(a21 * ev + (a22 - l1) * eu) / (l1 - l2);
        vc1_path.second_rate = l2;
    endfunction

    // Arm the timer at the next rail crossing or clamp release, else at the horizon.
    function automatic void arm(real from);
        real limit = from + LOOKAHEAD_S;
        real hit = -1.0;
        real low_hit;
        real high_hit;

        if (clamped) begin
            hit = first_crossing(vc1_path, release_vc1, clamp_level == 0.0 ? -1.0 : 1.0, from, limit);
            pending = WAKE_RELEASE;
        end else begin
            low_hit = first_crossing(vctrl_path, 0.0, 1.0, from, limit);
            high_hit = first_crossing(vctrl_path, vdd, -1.0, from, limit);
            hit = low_hit;
            if (high_hit >= 0.0 && (hit < 0.0 || high_hit < hit)) hit = high_hit;
            pending = WAKE_RAIL;
        end
        if (hit < 0.0) begin
            hit = limit;
            pending = WAKE_HORIZON;
        end
        epoch++;
        fork
            begin
                automatic int armed = epoch;
                #(delay_to(hit));
                if (armed == epoch) wake++;
            end
        join_none
    endfunction

    // Move to a new segment at the present time.
    function automatic void update(wake_t reason);
        real now = now_s();
        real v;
        real u;

        if (!ready) read_parameters();
        if (now == last_update) begin
            updates_now++;
            assert (updates_now < 1000) else $fatal(1, "loop filter stuck at %g s", now);
        end else begin
            last_update = now;
            updates_now = 0;
        end

        if (preset_count != presets_seen) begin
            presets_seen = preset_count;
            v = preset_vctrl;
            u = preset_vc1;
            clamped = 1'b0;
        end else begin
            v = value_at(vctrl_path, now);
            u = value_at(vc1_path, now);
        end

        assert (v > -RAIL_MARGIN && v < vdd + RAIL_MARGIN && u > -RAIL_MARGIN && u < vdd + RAIL_MARGIN)
            else $fatal(1, "vctrl %g V or vc1 %g V outside the rails 0 to %g V", v, u, vdd);
        assert (current > -1e-3 && current < 1e-3) else $fatal(1, "pump current %g A above 1 mA", current);

        // The pump saturates at the rails, so vctrl stays there while the net current pushes
        // outward. Take vctrl within 1 uV of a rail as on it, because a crossing a femtosecond
        // away is lost to the time resolution.
        if (reason == WAKE_RAIL) v = v < 0.5 * vdd ? 0.0 : vdd;
        if (v < RAIL_SNAP) v = 0.0;
        if (v > vdd - RAIL_SNAP) v = vdd;
        if (reason != WAKE_RELEASE) begin
            clamped = (v == 0.0 && node_current(0.0, u) < 0.0) || (v == vdd && node_current(vdd, u) > 0.0);
        end else begin
            clamped = 1'b0;
        end
        clamp_level = v;

        solve_nodes(now, v, u);
        segment++;
        arm(now);
    endfunction

    initial begin
        vctrl_path = constant_trajectory(0.0, 0.0);
        vc1_path = constant_trajectory(0.0, 0.0);
        segment = 0;
    end

    always @(current or force_on or force_v or force_r or preset_count) update(WAKE_INPUT);

    always @(wake) begin
        if (pending == WAKE_HORIZON) arm(now_s());
        else update(pending);
    end

endmodule
