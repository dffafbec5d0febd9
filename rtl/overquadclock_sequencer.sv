module overquadclock_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        standby,
    input  logic        recal,
    input  logic        manual,
    input  logic        band_write,
    input  logic [4:0]  band_wdata,
    input  logic [3:0]  cal_tolerance,
    input  logic [11:0] count,
    input  logic        locked,

    output logic        bias_en,
    output logic        vco_en,
    output logic        div_en,
    output logic        cp_en,
    output logic        cp_preset,
    output logic [4:0]  band,
    output logic        cnt_mark,
    output logic        cnt_clr,
    output logic        aac_fast,

    output logic [2:0]  state,
    output logic        tracking,
    output logic        window_done,
    output logic [11:0] last_count,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        relock
);

    localparam logic [2:0] OFF        = 3'd0;
    localparam logic [2:0] BIAS       = 3'd1;
    localparam logic [2:0] OSCILLATOR = 3'd2;
    localparam logic [2:0] SEARCH     = 3'd3;
    localparam logic [2:0] RELEASE    = 3'd4;
    localparam logic [2:0] TRACK      = 3'd5;
    localparam logic [2:0] STANDBY    = 3'd6;
    localparam logic [2:0] FAIL       = 3'd7;

    localparam logic [4:0] BIAS_CYCLES       = 5'd12;
    localparam logic [4:0] OSCILLATOR_CYCLES = 5'd20;
    localparam logic [4:0] RELEASE_CYCLES    = 5'd8;
    localparam logic [4:0] RELEASE_FAST      = 5'd6;
    localparam logic [4:0] RELEASE_SETTLE    = 5'd8;
    localparam logic [4:0] WINDOW_FIRST_STEP = 5'd1;
    localparam logic [4:0] WINDOW_LAST_STEP  = 5'd17;
    localparam logic [4:0] TRACK_NEXT_STEP   = 5'd2;
    localparam logic [4:0] SLOWEST_BAND      = 5'b11111;
    localparam logic [4:0] FIRST_TRIAL       = 5'b10000;
    localparam logic [2:0] LAST_TRIAL        = 3'd5;
    localparam logic [11:0] TARGET           = 12'd1024;

    logic [2:0]  state_q, state_d;
    logic [4:0]  timer_q, timer_d;
    logic [4:0]  step_q, step_d;
    logic [2:0]  trial_q, trial_d;
    logic [4:0]  band_q, band_d;
    logic [4:0]  first_band_q, first_band_d;
    logic [11:0] first_count_q, first_count_d;
    logic [11:0] last_count_d;
    logic        resume_q, resume_d;
    logic        relock_d;
    logic        cal_done_d, cal_fail_d;
    logic        window_done_d;

    logic        window_end;
    logic        keep;
    logic [2:0]  bit_index;
    logic [4:0]  trial_band;
    logic [4:0]  settled_band;
    logic [11:0] count_error;
    logic [11:0] first_error;

    function automatic logic [11:0] distance(input logic [11:0] value);
        distance = value >= TARGET ? value - TARGET : TARGET - value;
    endfunction

    assign window_end  = step_q == WINDOW_LAST_STEP;
    assign keep        = count > TARGET;
    assign bit_index   = 3'd4 - trial_q;
    assign count_error = distance(count);
    assign first_error = distance(first_count_q);

    // band after the decision on the bit under trial, and the next trial bit set
    always_comb begin
        settled_band = band_q;
        if (!keep)
            settled_band[bit_index] = 1'b0;
        trial_band = settled_band;
        if (bit_index != 3'd0)
            trial_band[bit_index - 3'd1] = 1'b1;
    end

    // next state
    always_comb begin
        state_d       = state_q;
        timer_d       = timer_q + 5'd1;
        step_d        = step_q;
        trial_d       = trial_q;
        band_d        = band_q;
        first_band_d  = first_band_q;
        first_count_d = first_count_q;
        last_count_d  = last_count;
        resume_d      = resume_q;
        relock_d      = relock && state_q != TRACK;
        cal_done_d    = cal_done;
        cal_fail_d    = cal_fail;
        window_done_d = 1'b0;

        // in tracking the mark that closes a window opens the next, so a mark taken one ck90 edge
        // early shortens one window and lengthens the next and their errors cancel
        if (state_q == SEARCH || state_q == TRACK) begin
            step_d = !window_end ? step_q + 5'd1 : state_q == TRACK ? TRACK_NEXT_STEP : 5'd0;
            if (window_end)
                last_count_d = count;
        end

        if (band_write && state_q != SEARCH) begin
            band_d   = band_wdata;
            relock_d = 1'b0;
        end

        if (!enable) begin
            state_d    = OFF;
            if (!manual)
                band_d = SLOWEST_BAND;
            resume_d   = 1'b0;
            relock_d   = 1'b0;
            cal_done_d = 1'b0;
            cal_fail_d = 1'b0;
        end else begin
            case (state_q)
                OFF: begin
                    state_d = BIAS;
                    timer_d = 5'd0;
                end

                BIAS, OSCILLATOR: begin
                    if (standby) begin
                        state_d  = STANDBY;
                        resume_d = 1'b1;
                    end else if (state_q == BIAS && timer_q == BIAS_CYCLES - 5'd1) begin
                        state_d = OSCILLATOR;
                        timer_d = 5'd0;
                    end else if (state_q == OSCILLATOR && timer_q == OSCILLATOR_CYCLES - 5'd1) begin
                        step_d = 5'd0;
                        if (manual) begin
                            state_d    = TRACK;
                            cal_done_d = 1'b1;
                        end else begin
                            state_d = SEARCH;
                            trial_d = 3'd0;
                            band_d  = FIRST_TRIAL;
                        end
                    end
                end

                SEARCH: begin
                    if (standby) begin
                        state_d  = STANDBY;
                        resume_d = 1'b1;
                    end else if (recal) begin
                        step_d  = 5'd0;
                        trial_d = 3'd0;
                        band_d  = FIRST_TRIAL;
                    end else if (window_end && trial_q < 3'd4) begin
                        trial_d = trial_q + 3'd1;
                        band_d  = trial_band;
                    end else if (window_end && trial_q == 3'd4) begin
                        // the fifth window measured band c (bit kept) or c+1 (bit dropped)
                        first_band_d  = band_q;
                        first_count_d = count;
                        if (!keep) begin
                            trial_d = 3'd5;
                            band_d  = settled_band;
                        end else if (band_q != SLOWEST_BAND) begin
                            trial_d = 3'd5;
                            band_d  = band_q + 5'd1;
                        end else if (count_error > {8'd0, cal_tolerance}) begin
                            state_d    = FAIL;
                            cal_fail_d = 1'b1;
                        end else begin
                            state_d    = TRACK;
                            step_d     = 5'd0;
                            cal_done_d = 1'b1;
                        end
                    end else if (window_end) begin
                        // sixth window: the count nearer 1024 wins, the fifth on a tie
                        if (first_error <= count_error) begin
                            band_d = first_band_q;
                            if (first_error > {8'd0, cal_tolerance})
                                cal_fail_d = 1'b1;
                        end else if (count_error > {8'd0, cal_tolerance}) begin
                            cal_fail_d = 1'b1;
                        end
                        if (cal_fail_d) begin
                            state_d = FAIL;
                        end else begin
                            state_d    = TRACK;
                            step_d     = 5'd0;
                            cal_done_d = 1'b1;
                        end
                    end
                end

                TRACK: begin
                    if (standby) begin
                        state_d  = STANDBY;
                        relock_d = locked && !band_write;
                    end else if (recal) begin
                        state_d    = OSCILLATOR;
                        timer_d    = 5'd0;
                        cal_done_d = 1'b0;
                    end else if (window_end) begin
                        window_done_d = 1'b1;
                    end
                end

                STANDBY: begin
                    if (recal)
                        resume_d = 1'b1;
                    if (!standby) begin
                        timer_d = 5'd0;
                        if (resume_q || recal) begin
                            state_d    = BIAS;
                            resume_d   = 1'b0;
                            cal_done_d = 1'b0;
                            cal_fail_d = 1'b0;
                        end else begin
                            state_d = RELEASE;
                        end
                    end
                end

                RELEASE: begin
                    if (standby) begin
                        state_d  = STANDBY;
                        relock_d = 1'b0;
                    end else if (recal) begin
                        relock_d   = 1'b0;
                        state_d    = OSCILLATOR;
                        timer_d    = 5'd0;
                        cal_done_d = 1'b0;
                    end else if (timer_q == RELEASE_CYCLES + RELEASE_SETTLE - 5'd1) begin
                        state_d = TRACK;
                        step_d  = 5'd0;
                    end
                end

                FAIL: begin
                    if (standby) begin
                        state_d  = STANDBY;
                        resume_d = 1'b1;
                    end else if (recal) begin
                        state_d    = OSCILLATOR;
                        timer_d    = 5'd0;
                        cal_fail_d = 1'b0;
                    end
                end

                default: state_d = OFF;
            endcase

            // an aborted start-up or search leaves neither cal done nor cal fail
            if (resume_d) begin
                cal_done_d = 1'b0;
                cal_fail_d = 1'b0;
                relock_d   = 1'b0;
            end
        end
    end

    // state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q       <= OFF;
            timer_q       <= 5'd0;
            step_q        <= 5'd0;
            trial_q       <= 3'd0;
            band_q        <= SLOWEST_BAND;
            first_band_q  <= SLOWEST_BAND;
            first_count_q <= 12'd0;
            last_count    <= 12'd0;
            resume_q      <= 1'b0;
            relock        <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            window_done   <= 1'b0;
        end else begin
            state_q       <= state_d;
            timer_q       <= timer_d;
            step_q        <= step_d;
            trial_q       <= trial_d;
            band_q        <= band_d;
            first_band_q  <= first_band_d;
            first_count_q <= first_count_d;
            last_count    <= last_count_d;
            resume_q      <= resume_d;
            relock        <= relock_d;
            cal_done      <= cal_done_d;
            cal_fail      <= cal_fail_d;
            window_done   <= window_done_d;
        end
    end

    // enables and count window, registered from the next state so that none can glitch
    logic running_d;
    logic counting_d;
    logic bypass_d;

    assign running_d  = state_d == OSCILLATOR || state_d == SEARCH || state_d == RELEASE
                        || state_d == TRACK || state_d == FAIL;
    assign counting_d = state_d == SEARCH || state_d == TRACK;

    // the amplitude loop's bypass opens as the search's last window begins, so its step settles before the release
    assign bypass_d   = state_d == OSCILLATOR || (state_d == SEARCH && trial_d != LAST_TRIAL)
                        || (state_d == RELEASE && timer_d < RELEASE_FAST);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            vco_en    <= 1'b0;
            div_en    <= 1'b0;
            cp_en     <= 1'b0;
            cp_preset <= 1'b0;
            cnt_mark  <= 1'b0;
            cnt_clr   <= 1'b0;
            aac_fast  <= 1'b0;
        end else begin
            bias_en   <= state_d != OFF;
            vco_en    <= running_d;
            div_en    <= running_d;
            // after a release the pump runs alone for RELEASE_SETTLE cycles, so the first window opens
            // after the restart's phase step has been pulled in and both relock windows read clean counts
            cp_en     <= state_d == TRACK || (state_d == RELEASE && timer_d >= RELEASE_CYCLES);
            cp_preset <= state_d == BIAS || state_d == OSCILLATOR || state_d == SEARCH || state_d == FAIL
                         || (state_d == STANDBY && resume_d);
            cnt_clr   <= counting_d && step_d == 5'd0;
            cnt_mark  <= counting_d && (step_d == WINDOW_FIRST_STEP || step_d == WINDOW_LAST_STEP);
            aac_fast  <= bypass_d;
        end
    end

    assign band     = band_q;
    assign state    = state_q;
    assign tracking = state_q == TRACK;

endmodule
