module overquadclock_lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        window_done,
    input  logic [11:0] count,
    input  logic        vwin,
    input  logic        relock,
    input  logic        cal_done,
    input  logic [2:0]  tolerance,
    input  logic [2:0]  lock_windows,
    input  logic [2:0]  loss_windows,
    input  logic [2:0]  relock_windows,
    output logic        locked,
    output logic        loss_event
);

    localparam logic signed [12:0] TARGET      = 13'sd1024;
    localparam logic signed [5:0]  LIMIT       = 6'sd31;
    localparam logic signed [2:0]  ENTRY_LIMIT = 3'sd3;
    localparam logic signed [6:0]  SUM_LIMIT   = 7'sd2;
    localparam int                 HISTORY     = 16;
    localparam logic [4:0]         FULL        = 5'd16;

    logic signed [12:0] error;
    logic signed [5:0]  error_clipped;
    logic signed [2:0]  entry;
    logic signed [5:0]  previous;
    logic signed [6:0]  pair;
    logic signed [6:0]  bound;
    logic               in_tolerance;
    logic               good_window;
    logic [3:0]         good;
    logic [3:0]         bad;
    logic [3:0]         good_next;
    logic [3:0]         bad_next;
    logic [3:0]         needed;

    logic               vwin_meta;
    logic               vwin_sync;

    logic signed [2:0]  history [HISTORY];
    logic signed [6:0]  sum;
    logic signed [6:0]  sum_next;
    logic [4:0]         filled;
    logic [4:0]         filled_next;
    logic               sum_in_bounds;
    logic               sum_ok;
    logic               relock_pending;
    logic               guard;

    logic               window_loss;
    logic               lock_now;

    // window comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vwin_meta <= 1'b0;
            vwin_sync <= 1'b0;
        end else begin
            vwin_meta <= vwin;
            vwin_sync <= vwin_meta;
        end
    end

    assign error         = $signed({1'b0, count}) - TARGET;
    assign error_clipped = error > LIMIT ? LIMIT : error < -LIMIT ? -LIMIT : error[5:0];
    assign entry         = error_clipped > 6'sd3 ? ENTRY_LIMIT : error_clipped < -6'sd3 ? -ENTRY_LIMIT
                                                 : error_clipped[2:0];
    assign pair          = error_clipped + previous;
    assign bound         = $signed({4'b0000, tolerance});

    // a steady offset of one or two counts reads within tolerance in most single windows,
    // so two consecutive windows must also sum within it
    assign in_tolerance = error_clipped <= bound && error_clipped >= -bound && pair <= bound && pair >= -bound;
    // vctrl swings past the comparator's ends while a loop settles, so only its level at the decision counts
    assign good_window = in_tolerance && vwin_sync;

    assign good_next = good == 4'hf ? good : good + 4'd1;
    assign bad_next  = bad == 4'hf ? bad : bad + 4'd1;
    assign needed    = {1'b0, relock_pending ? relock_windows : lock_windows};

    // the sum sees a steady error under two thirds of a count, which the pair rule misses
    assign sum_next      = sum + entry - history[HISTORY - 1];
    assign filled_next   = filled == FULL ? filled : filled + 5'd1;
    assign sum_in_bounds = sum_next <= SUM_LIMIT && sum_next >= -SUM_LIMIT;
    assign sum_ok        = sum_in_bounds && (!guard || filled_next == FULL);

    assign window_loss = window_done && (!sum_in_bounds || (!good_window && bad_next >= {1'b0, loss_windows}));
    assign lock_now    = window_done && good_window && good_next >= needed && sum_ok;

    // set on the edge that clears locked, so the sticky bit never lags it
    assign loss_event = tracking && locked && (!vwin_sync || window_loss);

    // cleared whenever the loop is not tracking, so standby never leaves locked set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked         <= 1'b0;
            good           <= 4'd0;
            bad            <= 4'd0;
            previous       <= 6'sd0;
            relock_pending <= 1'b0;
        end else if (!tracking) begin
            locked         <= 1'b0;
            good           <= 4'd0;
            bad            <= 4'd0;
            previous       <= 6'sd0;
            relock_pending <= relock;
        end else if (loss_event) begin
            locked         <= 1'b0;
            good           <= 4'd0;
            bad            <= 4'd0;
            relock_pending <= 1'b0;
            if (window_done) begin
                previous <= error_clipped;
            end
        end else begin
            if (window_done) begin
                previous <= error_clipped;
                if (good_window) begin
                    bad  <= 4'd0;
                    good <= good_next;
                    if (lock_now) begin
                        locked         <= 1'b1;
                        relock_pending <= 1'b0;
                    end
                end else begin
                    good           <= 4'd0;
                    relock_pending <= 1'b0;
                    if (locked)
                        bad <= bad_next;
                end
            end
        end
    end

    // error over the last 16 windows, restarted by a bad window before lock so that acquisition never blocks a lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < HISTORY; index++)
                history[index] <= 3'sd0;
            sum    <= 7'sd0;
            filled <= 5'd0;
        end else if (!tracking || (window_done && !locked && !good_window)) begin
            for (int index = 0; index < HISTORY; index++)
                history[index] <= 3'sd0;
            sum    <= 7'sd0;
            filled <= 5'd0;
        end else if (window_done) begin
            history[0] <= entry;
            for (int index = 1; index < HISTORY; index++)
                history[index] <= history[index - 1];
            sum    <= sum_next;
            filled <= filled_next;
        end
    end

    // after a loss a new lock needs a whole clean history, so a steady error cannot lock again
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            guard <= 1'b0;
        else if (!cal_done)
            guard <= 1'b0;
        else if (loss_event)
            guard <= 1'b1;
    end

endmodule
