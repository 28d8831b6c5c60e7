// Ring oscillator and divider model

module oscillator_model
    import txclk_model_pkg::*;
(
    input  logic       pll_en,
    input  logic [3:0] band,
    input  logic [1:0] n_sel,
    input  logic       div_rst,
    input  txclk_model_pkg::trajectory_t vctrl_path,
    input  int         segment,
    input  real        supply_v,
    input  real        pin_hz,
    input  real        drift_offset_v,
    input  real        weight,
    input  int         tracker_step,
    output logic       fb_clk,
    output real        next_rise_s
);

    timeunit 1ps;
    timeprecision 1fs;

    // The ring is not stepped. Its phase, in ring cycles, is the integral of f(band, vctrl(t))
    // over the filter's exact trajectory, taken by 5-point Gauss-Legendre panels no longer than
    // half the trajectory's fastest time constant. The next divider edge is where that phase
    // reaches the next half divided cycle, found by Newton steps on the integral, and it is
    // found again whenever the trajectory, band, bias or supply changes before it.
    localparam real LONGEST_PANEL = 4e-9;
    localparam real TIME_TOLERANCE = 1e-18;
    localparam real HIGHEST_HZ = 20e9;

    real gauss_node[5] = '{0.0, -0.5384693101056831, 0.5384693101056831, -0.9061798459386640, 0.9061798459386640};
    real gauss_weight[5] = '{0.5688888888888889, 0.4786286704993665, 0.4786286704993665, 0.2369268850561891, 0.2369268850561891};

    // tuning and pushing, in Newton form through the three taps of each band
    real tap_v[3];
    real tune_base[16];
    real tune_first[16];
    real tune_curve[16];
    real tune_low_slope[16];
    real tune_high_slope[16];
    bit  pushing_given;
    real push_base[16];
    real push_first[16];
    real push_curve[16];
    real vdd;
    real divider_delay_s;

    // the far end's tuning, as the same law through points in the equivalent control voltage
    typedef struct {
        real node[3];
        real base;
        real first;
        real curve;
        real low_slope;
        real high_slope;
    } law_t;

    bit   far_listed[16];
    bit   far_shift_given[16];
    law_t far[16];
    real  far_shift_v[16];

    // state
    trajectory_t path;
    real supply;
    real pinned;
    logic pll_en_seen = 1'b0;
    logic [3:0] band_seen = 4'd0;
    logic div_rst_seen = 1'b1;
    bit  biased = 1'b0;
    real bias_ready_s = -1.0;
    logic [3:0] band_now = 4'd0;
    logic [3:0] band_next = 4'd0;
    real band_switch_s = -1.0;
    bit  counting = 1'b0;
    bit  rising_next = 1'b1;
    int  divide = 12;
    real temperature_weight = 0.0;
    real phase = 0.0;
    real phase_time = 0.0;
    real boundary = 0.0;
    real predicted = -1.0;
    int  epoch = 0;
    int  wake = 0;
    int  output_generation = 0;

    bit  ready = 1'b0;

    // Read the far end's bands. Their points were measured at the far taps with vdrift held, so
    // each lies at its tap plus the far correction at that vdrift over G.
    function automatic void read_far();
        real    taps[3];
        real    f[3];
        real    shift;
        real    d01;
        real    d12;
        curve_t correction_far;
        real    g_a_per_v;

        for (int b = 0; b < 16; b++) begin
            far_listed[b] = 1'b0;
            far_shift_given[b] = 1'b0;
        end
        if (!present("far_taps_v_0")) return;
        for (int tap = 0; tap < 3; tap++) taps[tap] = positive($sformatf("far_taps_v_%0d", tap));
        assert (taps[0] < taps[1] && taps[1] < taps[2] && taps[2] < vdd)
            else $fatal(1, "far taps %g, %g, %g V not rising inside the rails", taps[0], taps[1], taps[2]);
        correction_far = read_curve("tracker_vdrift_points", "tracker_vdrift_v", "tracker_correction_far_a");
        g_a_per_v = positive("tracker_g_a_per_v");
        for (int b = 0; b < 16; b++) begin
            if (!present($sformatf("far_oscillator_hz_%0d_0", b))) continue;
            shift = curve_at(correction_far, finite($sformatf("far_vdrift_v_%0d", b))) / g_a_per_v;
            for (int tap = 0; tap < 3; tap++) begin
                far[b].node[tap] = taps[tap] + shift;
                f[tap] = positive($sformatf("far_oscillator_hz_%0d_%0d", b, tap));
                assert (f[tap] < HIGHEST_HZ) else $fatal(1, "far band %0d tap %0d at %g Hz", b, tap, f[tap]);
            end
            d01 = (f[1] - f[0]) / (far[b].node[1] - far[b].node[0]);
            d12 = (f[2] - f[1]) / (far[b].node[2] - far[b].node[1]);
            far[b].base = f[0];
            far[b].first = d01;
            far[b].curve = (d12 - d01) / (far[b].node[2] - far[b].node[0]);
            far[b].low_slope = d01 + far[b].curve * (far[b].node[0] - far[b].node[1]);
            far[b].high_slope = d01 + far[b].curve * (2.0 * far[b].node[2] - far[b].node[0] - far[b].node[1]);
            assert (far[b].low_slope > 0.0 && far[b].high_slope > 0.0)
                else $fatal(1, "far band %0d does not tune upward across the taps", b);
            assert (law_at(far[b], shift) > 0.0 && law_at(far[b], vdd + shift) < HIGHEST_HZ)
                else $fatal(1, "far band %0d extrapolates outside 0 to %g Hz at the rails", b, HIGHEST_HZ);
            far_listed[b] = 1'b1;
            far_shift_given[b] = present($sformatf("far_shift_v_%0d", b));
            if (far_shift_given[b]) far_shift_v[b] = finite($sformatf("far_shift_v_%0d", b));
        end
    endfunction

    // read the tuning table
    function automatic void read_parameters();
        real f[3];
        real p[3];
        real d01;
        real d12;

        vdd = positive("vdd");
        divider_delay_s = positive("divider_delay_s");
        assert (divider_delay_s < 1e-9) else $fatal(1, "divider delay %g s above 1 ns", divider_delay_s);
        for (int tap = 0; tap < 3; tap++) tap_v[tap] = positive($sformatf("taps_v_%0d", tap));
        assert (tap_v[0] < tap_v[1] && tap_v[1] < tap_v[2] && tap_v[2] < vdd)
            else $fatal(1, "taps %g, %g, %g V not rising inside the rails", tap_v[0], tap_v[1], tap_v[2]);
        pushing_given = present("pushing_per_pct_0_0");
        for (int b = 0; b < 16; b++) begin
            for (int tap = 0; tap < 3; tap++) begin
                f[tap] = positive($sformatf("oscillator_hz_%0d_%0d", b, tap));
                assert (f[tap] < HIGHEST_HZ) else $fatal(1, "band %0d tap %0d at %g Hz", b, tap, f[tap]);
                if (pushing_given) p[tap] = finite($sformatf("pushing_per_pct_%0d_%0d", b, tap));
            end
            d01 = (f[1] - f[0]) / (tap_v[1] - tap_v[0]);
            d12 = (f[2] - f[1]) / (tap_v[2] - tap_v[1]);
            tune_base[b] = f[0];
            tune_first[b] = d01;
            tune_curve[b] = (d12 - d01) / (tap_v[2] - tap_v[0]);
            tune_low_slope[b] = d01 + tune_curve[b] * (tap_v[0] - tap_v[1]);
            tune_high_slope[b] = d01 + tune_curve[b] * (2.0 * tap_v[2] - tap_v[0] - tap_v[1]);
            assert (tune_low_slope[b] > 0.0 && tune_high_slope[b] > 0.0)
                else $fatal(1, "band %0d does not tune upward across the taps", b);
            assert (tuning(4'(b), 0.0) > 0.0 && tuning(4'(b), vdd) < HIGHEST_HZ)
                else $fatal(1, "band %0d extrapolates outside 0 to %g Hz at the rails", b, HIGHEST_HZ);
            if (pushing_given) begin
                d01 = (p[1] - p[0]) / (tap_v[1] - tap_v[0]);
                d12 = (p[2] - p[1]) / (tap_v[2] - tap_v[1]);
                push_base[b] = p[0];
                push_first[b] = d01;
                push_curve[b] = (d12 - d01) / (tap_v[2] - tap_v[0]);
            end
        end
        path = constant_trajectory(0.0, 0.0);
        supply = vdd;
        pinned = 0.0;
        ready = 1'b1;
    endfunction

    // The far rows are read here and not in update, whose process would set up their locals at
    // every call. They are needed only once a ramp has started.
    initial begin
        fb_clk = 1'b0;
        next_rise_s = -1.0;
        if (!ready) read_parameters();
        read_far();
    end

    // Quadratic through the taps inside the window and its tangent outside it, out to the
    // rails, where the filter holds vctrl.
    function automatic real tuning(logic [3:0] b, real v);
        if (v < tap_v[0]) return tune_base[b] + tune_low_slope[b] * (v - tap_v[0]);
        if (v > tap_v[2]) return tuning(b, tap_v[2]) + tune_high_slope[b] * (v - tap_v[2]);
        return tune_base[b] + (v - tap_v[0]) * (tune_first[b] + tune_curve[b] * (v - tap_v[1]));
    endfunction

    // the same law through the far end's points
    function automatic real law_at(const ref law_t law, input real v);
        if (v < law.node[0]) return law.base + law.low_slope * (v - law.node[0]);
        if (v > law.node[2]) return law_at(law, law.node[2]) + law.high_slope * (v - law.node[2]);
        return law.base + (v - law.node[0]) * (law.first + law.curve * (v - law.node[1]));
    endfunction

    // At a temperature weight w above 0 the two ends are blended, each shifted toward the lock
    // point that w gives, so that a pure shift of the tuning moves the lock point linearly. The
    // corner's part is the same function at w = 0, which also keeps it out of line.
    function automatic real warmed_tuning(logic [3:0] b, real v, real w);
        if (w == 0.0) return tuning(b, v);
        if (!far_listed[b]) $fatal(1, "band %0d is not in the far table, at temperature weight %g", b, w);
        if (!far_shift_given[b]) $fatal(1, "model parameter far_shift_v_%0d is absent", b);
        return (1.0 - w) * warmed_tuning(b, v - w * far_shift_v[b], 0.0) + w * law_at(far[b], v + (1.0 - w) * far_shift_v[b]);
    endfunction

    // pushing in % per %, held at the end taps outside the window
    function automatic real pushing(logic [3:0] b, real v);
        real clipped = v < tap_v[0] ? tap_v[0] : v > tap_v[2] ? tap_v[2] : v;
        return push_base[b] + (clipped - tap_v[0]) * (push_first[b] + push_curve[b] * (clipped - tap_v[1]));
    endfunction

    function automatic real frequency(real time_s);
        real v;
        real f;
        if (!biased) return 0.0;
        if (pinned > 0.0) return pinned;
        v = value_at(path, time_s);
        f = temperature_weight == 0.0 ? tuning(band_now, v) : warmed_tuning(band_now, v, temperature_weight);
        if (supply != vdd) f *= 1.0 + pushing(band_now, v) * (supply - vdd) / vdd;
        assert (f > 0.0 && f < HIGHEST_HZ) else $fatal(1, "ring frequency %g Hz at vctrl %g V", f, v);
        return f;
    endfunction

    // ring cycles between two times
    function automatic real cycles_between(real from, real to);
        real span = to - from;
        real rate;
        real panel;
        real total = 0.0;
        real centre;
        real half;
        int  panels;

        if (!biased || span == 0.0) return 0.0;
        if (pinned > 0.0) return pinned * span;
        rate = fastest_rate(path);
        panel = LONGEST_PANEL;
        if (rate > 0.0 && 0.5 / rate < panel) panel = 0.5 / rate;
        panels = int'($ceil(magnitude(span) / panel));
        if (panels < 1) panels = 1;
        half = 0.5 * span / panels;
        for (int k = 0; k < panels; k++) begin
            centre = from + (2 * k + 1) * half;
            for (int i = 0; i < 5; i++) total += gauss_weight[i] * frequency(centre + gauss_node[i] * half);
        end
        return total * half;
    endfunction

    // time at which the ring has run a number of cycles from a start, or -1 without a bias
    function automatic real time_after(real from, real cycles);
        real f = frequency(from);
        real t;
        real done;
        real step;

        if (f <= 0.0) return -1.0;
        t = from + cycles / f;
        done = cycles_between(from, t);
        for (int i = 0; i < 40; i++) begin
            step = (cycles - done) / frequency(t);
            if (magnitude(step) < TIME_TOLERANCE) return t + step;
            done += cycles_between(t, t + step);
            t += step;
        end
        $fatal(1, "no divider edge found after %g s", from);
        return -1.0;
    endfunction

    // next_rise_s looks past a falling edge, which assumes no change of the trajectory before it
    function automatic void predict();
        predicted = counting ? time_after(phase_time, boundary - phase) : -1.0;
        next_rise_s = -1.0;
        if (predicted >= 0.0) next_rise_s = (rising_next ? predicted : time_after(predicted, divide - boundary)) + divider_delay_s;
    endfunction

    function automatic void drive_output(real at, logic level);
        fork
            begin
                automatic int armed = output_generation;
                #(delay_to(at));
                if (armed == output_generation) fb_clk = level;
            end
        join_none
    endfunction

    // one divider edge at the predicted time
    function automatic void divider_edge();
        phase_time = predicted;
        if (rising_next) begin
            drive_output(predicted + divider_delay_s, 1'b1);
            divide = 2 * (6 + int'(n_sel));
            phase = 0.0;
            boundary = 0.5 * divide;
        end else begin
            drive_output(predicted + divider_delay_s, 1'b0);
            phase = boundary;
            boundary = divide;
        end
        rising_next = !rising_next;
        predict();
    endfunction

    // Run the ring to a time, through every edge and settling point before it.
    function automatic void advance(real to);
        real settle;
        for (int guard = 0; guard < 100000; guard++) begin
            settle = bias_ready_s;
            if (band_switch_s >= 0.0 && (settle < 0.0 || band_switch_s < settle)) settle = band_switch_s;
            if (predicted >= 0.0 && predicted <= to + 1e-15 && (settle < 0.0 || predicted <= settle)) begin
                divider_edge();
            end else if (settle >= 0.0 && settle <= to + 1e-15) begin
                if (counting) phase += cycles_between(phase_time, settle);
                phase_time = settle;
                if (settle == bias_ready_s) begin
                    biased = 1'b1;
                    bias_ready_s = -1.0;
                end else begin
                    band_now = band_next;
                    band_switch_s = -1.0;
                end
                predict();
            end else begin
                if (counting && to > phase_time) phase += cycles_between(phase_time, to);
                if (to > phase_time) phase_time = to;
                return;
            end
        end
        $fatal(1, "oscillator stuck at %g s", to);
    endfunction

    function automatic void arm();
        real at = predicted;
        if (bias_ready_s >= 0.0 && (at < 0.0 || bias_ready_s < at)) at = bias_ready_s;
        if (band_switch_s >= 0.0 && (at < 0.0 || band_switch_s < at)) at = band_switch_s;
        epoch++;
        if (at < 0.0) return;
        fork
            begin
                automatic int armed = epoch;
                #(delay_to(at));
                if (armed == epoch) wake++;
            end
        join_none
    endfunction

    function automatic void update();
        real now = now_s();

        if (!ready) read_parameters();
        advance(now);

        // bias start and stop
        if (pll_en != pll_en_seen) begin
            pll_en_seen = pll_en;
            biased = 1'b0;
            bias_ready_s = pll_en ? now + settling("bias_startup_s") : -1.0;
        end

        // A band change takes effect once its current has settled, or at once while the bias is off.
        if (band != band_seen) begin
            band_seen = band;
            band_next = band;
            if (biased) begin
                band_switch_s = now + settling("band_settle_s");
            end else begin
                band_now = band_next;
                band_switch_s = -1.0;
            end
        end

        // divider reset holds the output low and restarts the count
        if (div_rst != div_rst_seen) begin
            div_rst_seen = div_rst;
            output_generation++;
            fb_clk = 1'b0;
            counting = !div_rst;
            rising_next = 1'b1;
            phase = 0.0;
            phase_time = now;
            divide = 2 * (6 + int'(n_sel));
            boundary = divide;
        end

        if (supply_v != vdd && !pushing_given) $fatal(1, "supply %g V differs from vdd but pushing_per_pct is absent", supply_v);
        assert (supply_v > 0.5 * vdd && supply_v < 1.5 * vdd) else $fatal(1, "supply %g V out of range", supply_v);
        // The correction moves the ring as a constant step of vctrl would, so it is carried in the
        // trajectory's offset, which gives v_eq.
        path = vctrl_path;
        if (drift_offset_v != 0.0) path.offset += drift_offset_v;
        supply = supply_v;
        pinned = pin_hz;
        temperature_weight = weight;
        predict();
        arm();
    endfunction

    always @(segment or pll_en or band or div_rst or supply_v or pin_hz or tracker_step or wake) update();

endmodule
