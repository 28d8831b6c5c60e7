// Calibration sequencer

module txclk_sequencer #(
    parameter int COUNT_WIDTH = 10
) (
    input  logic                   ref_clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [1:0]             n_sel_request,
    input  logic                   manual,
    input  logic                   auto_recal,
    input  logic [3:0]             band_setting,
    input  logic [3:0]             trim_setting,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] window_count,
    input  logic                   loss_event,
    input  logic                   ref_lost_event,
    input  logic                   locked,
    output logic                   window_run,
    output logic [8:0]             window_length,
    output logic                   tracking,
    output logic [3:0]             band,
    output logic [3:0]             trim,
    output logic [1:0]             n_sel,
    output logic                   cal_en,
    output logic [1:0]             cal_sel,
    output logic                   pll_en,
    output logic                   pfd_rst,
    output logic                   div_rst,
    output logic                   drift_hold,
    output logic                   busy,
    output logic                   cal_done,
    output logic                   fail,
    output logic                   result_load,
    output logic                   delta_load,
    output logic [7:0]             delta
);

    // Give the bias generator and the replica loop 256 ns to start before the divider runs.
    localparam int BIAS_WAIT_CYCLES = 64;

    // Wait 8 cycles after a band change so that no window counts the old band or a replica
    // bias still slewing. The count synchroniser lags 2.5 cycles, which leaves 22 ns.
    localparam int BAND_SETTLE_CYCLES = 8;

    // Wait 16 cycles after a tap change. cal_sel follows the state a cycle late and the count
    // synchroniser lags 2.5 cycles, which leaves 50 ns. The force charges C1 (57 pF) through at
    // most 0.67 kOhm (44 ns at cap_scale 1.15), vctrl carries only a sixth of what is left on vc1,
    // and that decays early in the 256-cycle window.
    // A band change can come with a tap change, so this must not be shorter than
    // BAND_SETTLE_CYCLES.
    localparam int TAP_SETTLE_CYCLES = 16;

    localparam int SEARCH_CYCLES = 64;
    localparam int GAIN_CYCLES   = 256;
    localparam int WIDE          = COUNT_WIDTH + 5;

    // cal_sel[0] selects the middle tap, else cal_sel[1] selects high over low
    localparam logic [1:0] TAP_LOW  = 2'b00;
    localparam logic [1:0] TAP_MID  = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;

    typedef enum logic [3:0] {
        IDLE,
        BIAS_WAIT,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        SEARCH_NEXT,
        LOW_SETTLE,
        LOW_COUNT,
        HIGH_SETTLE,
        HIGH_COUNT,
        GAIN_JUDGE,
        FORCE_MID,
        DIV_PULSE,
        TRACK,
        FAILED
    } state_t;

    typedef enum logic [1:0] {
        MEASURE_TRIAL,
        MEASURE_BASE,
        MEASURE_DONE
    } measure_t;

    state_t                 state;
    measure_t               measuring;
    logic [6:0]             wait_count;
    logic                   manual_run;
    logic [1:0]             trial_bit;
    logic [3:0]             band_kept;
    logic [COUNT_WIDTH-1:0] kept_count;
    logic                   kept_valid;
    logic [COUNT_WIDTH-1:0] above_count;
    logic [COUNT_WIDTH-1:0] low_count;
    logic [COUNT_WIDTH-1:0] high_count;
    logic                   recounted;

    // control outputs of each state
    function automatic logic [5:0] controls(state_t s);
        // {pll_en, div_rst, pfd_rst, cal_en, cal_sel}
        case (s)
            IDLE:                                return {4'b0110, TAP_MID};
            BIAS_WAIT, DIV_PULSE:                return {4'b1111, TAP_MID};
            LOW_SETTLE, LOW_COUNT:               return {4'b1011, TAP_LOW};
            HIGH_SETTLE, HIGH_COUNT, GAIN_JUDGE: return {4'b1011, TAP_HIGH};
            TRACK:                               return {4'b1000, TAP_MID};
            default:                             return {4'b1011, TAP_MID};
        endcase
    endfunction

    // distance of a 64-cycle count from its target
    function automatic logic [COUNT_WIDTH-1:0] distance(logic [COUNT_WIDTH-1:0] count);
        if (count >= COUNT_WIDTH'(SEARCH_CYCLES)) begin
            return count - COUNT_WIDTH'(SEARCH_CYCLES);
        end
        return COUNT_WIDTH'(SEARCH_CYCLES) - count;
    endfunction

    // window requests
    assign window_run    = state == SEARCH_COUNT || state == LOW_COUNT || state == HIGH_COUNT
                        || state == TRACK;
    assign window_length = (state == LOW_SETTLE || state == LOW_COUNT
                         || state == HIGH_SETTLE || state == HIGH_COUNT) ? 9'(GAIN_CYCLES)
                                                                         : 9'(SEARCH_CYCLES);
    assign tracking      = state == TRACK;

    // gain counts in signed arithmetic
    logic signed [WIDE-1:0] low_wide;
    logic signed [WIDE-1:0] high_wide;
    logic signed [WIDE-1:0] delta_wide;
    logic signed [WIDE-1:0] margin_wide;
    logic signed [WIDE-1:0] margin_times_five;
    logic signed [WIDE-1:0] delta_times_four;
    logic [7:0]             delta_saturated;
    logic [3:0]             trim_from_table;
    logic                   move_down;
    logic                   move_up;
    logic                   no_band_reaches;
    logic                   above_nearer;

    assign low_wide          = $signed(WIDE'(low_count));
    assign high_wide         = $signed(WIDE'(high_count));
    assign delta_wide        = high_wide - low_wide;
    assign margin_wide       = $signed(WIDE'(GAIN_CYCLES)) - low_wide;
    assign margin_times_five = margin_wide + (margin_wide <<< 2);
    assign delta_times_four  = delta_wide <<< 2;

    // Clamp the difference into the table's 8 bits. A zero or negative difference reads as 0.
    assign delta_saturated = (delta_wide <= 0)   ? 8'd0
                           : (delta_wide > 255) ? 8'd255
                           : delta_wide[7:0];

    txclk_trim_table trim_table (
        .delta(delta_saturated),
        .trim (trim_from_table)
    );

    // Move one band when the target lies in the outer fifth of the window, that is when
    // (GAIN_CYCLES - low) / delta is under 0.2 or over 0.8.
    assign move_down = delta_wide > 0 && margin_times_five < delta_wide && band != 4'd0;
    assign move_up   = delta_wide > 0 && margin_times_five > delta_times_four && band != 4'd15;

    assign no_band_reaches = (band == 4'd15 && high_count < COUNT_WIDTH'(GAIN_CYCLES))
                          || (band == 4'd0 && low_count > COUNT_WIDTH'(GAIN_CYCLES));

    assign above_nearer = distance(above_count) < distance(kept_count);

    // Restart on a start write, on a loss of lock with auto_recal set, and on a lost
    // reference during calibration, whose counts it spoils. Only a start write takes a
    // new n_sel, so a write to CTRL while locked moves nothing.
    logic calibrating;
    logic restart;

    assign calibrating = state != IDLE && state != TRACK && state != FAILED;
    assign restart     = start || (state == TRACK && loss_event && auto_recal)
                      || (calibrating && ref_lost_event);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            measuring   <= MEASURE_TRIAL;
            wait_count  <= '0;
            manual_run  <= 1'b0;
            trial_bit   <= '0;
            band_kept   <= '0;
            kept_count  <= '0;
            kept_valid  <= 1'b0;
            above_count <= '0;
            low_count   <= '0;
            high_count  <= '0;
            recounted   <= 1'b0;
            band        <= '0;
            trim        <= '0;
            n_sel       <= '0;
            busy        <= 1'b0;
            cal_done    <= 1'b0;
            fail        <= 1'b0;
            result_load <= 1'b0;
            delta_load  <= 1'b0;
            delta       <= '0;
        end else begin
            result_load <= 1'b0;
            delta_load  <= 1'b0;

            if (restart) begin
                // start from the bias wait with the first trial band
                state       <= BIAS_WAIT;
                wait_count  <= 7'(BIAS_WAIT_CYCLES - 1);
                manual_run  <= manual;
                measuring   <= MEASURE_TRIAL;
                trial_bit   <= 2'd3;
                band_kept   <= '0;
                kept_valid  <= 1'b0;
                recounted   <= 1'b0;
                band        <= manual ? band_setting : 4'b1000;
                if (manual) begin
                    trim <= trim_setting;
                end
                if (start) begin
                    n_sel <= n_sel_request;
                end
                busy     <= 1'b1;
                cal_done <= 1'b0;
                fail     <= 1'b0;
            end else begin
                case (state)
                    BIAS_WAIT: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if (manual_run) begin
                            state      <= FORCE_MID;
                            wait_count <= 7'(TAP_SETTLE_CYCLES - 1);
                        end else begin
                            state      <= SEARCH_SETTLE;
                            wait_count <= 7'(BAND_SETTLE_CYCLES - 1);
                        end
                    end

                    SEARCH_SETTLE: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state <= SEARCH_COUNT;
                        end
                    end

                    SEARCH_COUNT: begin
                        if (window_done) begin
                            state <= SEARCH_NEXT;
                            case (measuring)
                                MEASURE_TRIAL: begin
                                    // keep the bit while the band is not too fast
                                    if (window_count <= COUNT_WIDTH'(SEARCH_CYCLES)) begin
                                        band_kept  <= band;
                                        kept_count <= window_count;
                                        kept_valid <= 1'b1;
                                    end else begin
                                        above_count <= window_count;
                                    end
                                    if (trial_bit == 2'd0) begin
                                        measuring <= MEASURE_DONE;
                                    end else begin
                                        trial_bit <= trial_bit - 1'b1;
                                    end
                                end
                                default: begin
                                    kept_count <= window_count;
                                    kept_valid <= 1'b1;
                                    measuring  <= MEASURE_DONE;
                                end
                            endcase
                        end
                    end

                    SEARCH_NEXT: begin
                        if (measuring == MEASURE_TRIAL) begin
                            // try the next bit down
                            band       <= band_kept | (4'b0001 << trial_bit);
                            state      <= SEARCH_SETTLE;
                            wait_count <= 7'(BAND_SETTLE_CYCLES - 1);
                        end else if (!kept_valid) begin
                            // every bit dropped, so count band 0 in its own window
                            measuring  <= MEASURE_BASE;
                            band       <= band_kept;
                            state      <= SEARCH_SETTLE;
                            wait_count <= 7'(BAND_SETTLE_CYCLES - 1);
                        end else begin
                            // Keep the band whose count is nearer the target. Every trial
                            // after the last dropped one was kept, so that dropped trial is
                            // the next band up and its count needs no window of its own.
                            band       <= (band_kept != 4'd15 && above_nearer) ? band_kept + 1'b1
                                                                               : band_kept;
                            state      <= LOW_SETTLE;
                            wait_count <= 7'(TAP_SETTLE_CYCLES - 1);
                        end
                    end

                    LOW_SETTLE: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state <= LOW_COUNT;
                        end
                    end

                    LOW_COUNT: begin
                        if (window_done) begin
                            low_count  <= window_count;
                            state      <= HIGH_SETTLE;
                            wait_count <= 7'(TAP_SETTLE_CYCLES - 1);
                        end
                    end

                    HIGH_SETTLE: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state <= HIGH_COUNT;
                        end
                    end

                    HIGH_COUNT: begin
                        if (window_done) begin
                            high_count <= window_count;
                            state      <= GAIN_JUDGE;
                        end
                    end

                    GAIN_JUDGE: begin
                        delta      <= delta_saturated;
                        delta_load <= 1'b1;
                        if (!recounted && (move_down || move_up)) begin
                            // take the next band toward the target and count again, once
                            band       <= move_down ? band - 1'b1 : band + 1'b1;
                            recounted  <= 1'b1;
                            state      <= LOW_SETTLE;
                            wait_count <= 7'(TAP_SETTLE_CYCLES - 1);
                        end else if (no_band_reaches) begin
                            // park with the detector held in reset
                            fail  <= 1'b1;
                            busy  <= 1'b0;
                            state <= FAILED;
                        end else begin
                            trim        <= trim_from_table;
                            result_load <= 1'b1;
                            state       <= FORCE_MID;
                            wait_count  <= 7'(TAP_SETTLE_CYCLES - 1);
                        end
                    end

                    FORCE_MID: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state <= DIV_PULSE;
                        end
                    end

                    DIV_PULSE: begin
                        state    <= TRACK;
                        busy     <= 1'b0;
                        cal_done <= 1'b1;
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

    // Register the analog controls from the state, one cycle behind it, so that they never
    // glitch. div_rst is high for exactly one cycle in DIV_PULSE, and on the next edge
    // div_rst, cal_en and pfd_rst all fall together.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {pll_en, div_rst, pfd_rst, cal_en, cal_sel} <= controls(IDLE);
        end else begin
            {pll_en, div_rst, pfd_rst, cal_en, cal_sel} <= controls(state);
        end
    end

    // Hold the drift tracker outside tracking and release it on the edge after the first lock.
    // It stays released through a loss of lock or a lost reference, because resetting the
    // tracker then would step the frequency just when the loop is disturbed.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            drift_hold <= 1'b1;
        end else begin
            drift_hold <= state != TRACK || (drift_hold && !locked);
        end
    end

endmodule
