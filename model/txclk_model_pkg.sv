// Model parameters and trajectories

package txclk_model_pkg;

    // Time is read in whole femtoseconds, the simulation precision, because Verilator gives
    // a package's $realtime in whole units of its timeunit.
    timeunit 1fs;
    timeprecision 1fs;

    // Control voltage between two events, as seconds s after start:
    // offset + slope*s + first*exp(first_rate*s) + second*exp(second_rate*s)
    typedef struct {
        real start;
        real offset;
        real slope;
        real first;
        real first_rate;
        real second;
        real second_rate;
    } trajectory_t;

    localparam real CROSSING_TOLERANCE = 1e-9;

    // A measured curve, linear between its points and held at its end values outside them
    localparam int MOST_POINTS = 256;

    typedef struct {
        int  points;
        real x[MOST_POINTS];
        real y[MOST_POINTS];
    } curve_t;

    real values[string];
    bit  loaded = 1'b0;

    function automatic real now_s();
        return $realtime * 1e-15;
    endfunction

    // delay in ps from now to an absolute time in seconds, never negative
    function automatic real delay_to(real time_s);
        real delay = (time_s - now_s()) * 1e12;
        return delay > 0.0 ? delay : 0.0;
    endfunction

    // parameter file
    function automatic void load();
        string path;
        string line;
        string name;
        real   value;
        int    file;
        int    fields;
        int    line_number = 0;

        if (loaded) return;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line == "\n") continue;
            fields = $sscanf(line, "%s %g", name, value);
            if (fields != 2) $fatal(1, "%s line %0d is not 'name value': %s", path, line_number, line);
            values[name] = value;
        end
        $fclose(file);
        loaded = 1'b1;
    endfunction

    function automatic bit present(string name);
        load();
        return values.exists(name);
    endfunction

    function automatic real parameter_value(string name);
        load();
        if (!values.exists(name)) $fatal(1, "model parameter %s is absent", name);
        return values[name];
    endfunction

    function automatic real positive(string name);
        real value = parameter_value(name);
        if (!(value > 0.0 && value < 1e300)) $fatal(1, "model parameter %s = %g must be positive and finite", name, value);
        return value;
    endfunction

    function automatic real settling(string name);
        real value = parameter_value(name);
        if (!(value >= 0.0 && value < 1e300)) $fatal(1, "model parameter %s = %g must be zero or positive", name, value);
        return value;
    endfunction

    function automatic real finite(string name);
        real value = parameter_value(name);
        if (!(value > -1e300 && value < 1e300)) $fatal(1, "model parameter %s = %g must be finite", name, value);
        return value;
    endfunction

    function automatic int whole_count(string name);
        real value = parameter_value(name);
        if (!(value >= 1.0 && value <= 1e9 && value == $floor(value))) $fatal(1, "model parameter %s = %g must be a whole count", name, value);
        return int'(value);
    endfunction

    // Read a curve from name_x_K and name_y_K, with its point count in points_name.
    function automatic curve_t read_curve(string points_name, string x_name, string y_name);
        curve_t curve;
        curve.points = whole_count(points_name);
        if (curve.points < 2 || curve.points > MOST_POINTS) $fatal(1, "%s = %0d is not 2 to %0d", points_name, curve.points, MOST_POINTS);
        for (int k = 0; k < curve.points; k++) begin
            curve.x[k] = finite($sformatf("%s_%0d", x_name, k));
            curve.y[k] = finite($sformatf("%s_%0d", y_name, k));
            if (k > 0 && !(curve.x[k] > curve.x[k - 1])) $fatal(1, "%s does not rise at point %0d", x_name, k);
        end
        return curve;
    endfunction

    function automatic real curve_at(const ref curve_t curve, input real at);
        int low = 0;
        int high = curve.points - 1;
        int middle;
        if (at <= curve.x[0]) return curve.y[0];
        if (at >= curve.x[high]) return curve.y[high];
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve.x[middle] <= at) low = middle;
            else high = middle;
        end
        return curve.y[low] + (curve.y[high] - curve.y[low]) * (at - curve.x[low]) / (curve.x[high] - curve.x[low]);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // trajectory values
    function automatic real value_at(trajectory_t path, real time_s);
        real s = time_s - path.start;
        real result = path.offset + path.slope * s;
        if (path.first != 0.0) result += path.first * $exp(path.first_rate * s);
        if (path.second != 0.0) result += path.second * $exp(path.second_rate * s);
        return result;
    endfunction

    function automatic real slope_at(trajectory_t path, real time_s);
        real s = time_s - path.start;
        real result = path.slope;
        if (path.first != 0.0) result += path.first * path.first_rate * $exp(path.first_rate * s);
        if (path.second != 0.0) result += path.second * path.second_rate * $exp(path.second_rate * s);
        return result;
    endfunction

    function automatic trajectory_t constant_trajectory(real start, real level);
        trajectory_t path;
        path.start = start;
        path.offset = level;
        path.slope = 0.0;
        path.first = 0.0;
        path.first_rate = 0.0;
        path.second = 0.0;
        path.second_rate = 0.0;
        return path;
    endfunction

    // The fastest rate of a trajectory, in 1/s, or 0 for a straight line.
    function automatic real fastest_rate(trajectory_t path);
        real rate = 0.0;
        if (path.first != 0.0 && magnitude(path.first_rate) > rate) rate = magnitude(path.first_rate);
        if (path.second != 0.0 && magnitude(path.second_rate) > rate) rate = magnitude(path.second_rate);
        return rate;
    endfunction

    // Time of the one turning point in (from, to), or -1. The filter only builds a line
    // plus one exponential, or two exponentials without a line, and each has at most one.
    function automatic real turning_point(trajectory_t path, real from, real to);
        real a;
        real b;
        real s;
        real ratio;
        bit  line = path.slope != 0.0;
        bit  first = path.first != 0.0;
        bit  second = path.second != 0.0;

        if (line && first && second) $fatal(1, "trajectory has a line and two exponentials");
        if (line && (first || second)) begin
            a = first ? path.first * path.first_rate : path.second * path.second_rate;
            b = first ? path.first_rate : path.second_rate;
            ratio = -path.slope / a;
            if (!(ratio > 0.0) || b == 0.0) return -1.0;
            s = $ln(ratio) / b;
        end else if (first && second && path.first_rate != path.second_rate) begin
            ratio = -(path.second * path.second_rate) / (path.first * path.first_rate);
            if (!(ratio > 0.0)) return -1.0;
            s = $ln(ratio) / (path.first_rate - path.second_rate);
        end else begin
            return -1.0;
        end
        s += path.start;
        return (s > from && s < to) ? s : -1.0;
    endfunction

    // First time in [from, to] at which a trajectory on the side of level given by side
    // (+1 above, -1 below) passes it by more than a tolerance, or -1. The tolerance keeps a
    // trajectory that starts on the level, within rounding, from crossing at once.
    function automatic real first_crossing(trajectory_t path, real level, real side, real from, real to);
        real bounds[3];
        int  count;
        real turn = turning_point(path, from, to);
        real target = level - side * CROSSING_TOLERANCE;
        real low;
        real high;
        real middle;

        bounds[0] = from;
        count = 1;
        if (turn >= 0.0) begin
            bounds[count] = turn;
            count++;
        end
        bounds[count] = to;
        count++;

        // bisect the first monotonic piece that passes the target
        for (int piece = 0; piece < count - 1; piece++) begin
            low = bounds[piece];
            high = bounds[piece + 1];
            if ((value_at(path, low) - target) * side <= 0.0) return low;
            if ((value_at(path, high) - target) * side > 0.0) continue;
            for (int i = 0; i < 80 && high - low > 1e-19; i++) begin
                middle = 0.5 * (low + high);
                if ((value_at(path, middle) - target) * side > 0.0) low = middle;
                else high = middle;
            end
            return high;
        end
        return -1.0;
    endfunction

endpackage
