module overquadclock_lock_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        window_done,
    input  logic [11:0] count,
    input  logic [3:0]  tolerance,
    input  logic [3:0]  lock_windows,
    input  logic [3:0]  loss_windows,
    output logic        locked,
    output logic        loss_event
);

    localparam logic signed [12:0] TARGET = 13'sd1024;
    localparam logic signed [5:0]  LIMIT  = 6'sd31;

    logic signed [12:0] error;
    logic signed [5:0]  error_clipped;
    logic signed [5:0]  previous;
    logic signed [6:0]  pair;
    logic signed [6:0]  bound;
    logic               in_tolerance;
    logic [3:0]         good;
    logic [3:0]         bad;
    logic [3:0]         good_next;
    logic [3:0]         bad_next;

    assign error         = $signed({1'b0, count}) - TARGET;
    assign error_clipped = error > LIMIT ? LIMIT : error < -LIMIT ? -LIMIT : error[5:0];
    assign pair          = error_clipped + previous;
    assign bound         = $signed({3'b000, tolerance});

    // a steady offset of one or two counts reads within tolerance in most single windows,
    // so two consecutive windows must also sum within it
    assign in_tolerance = error_clipped <= bound && error_clipped >= -bound && pair <= bound && pair >= -bound;

    assign good_next  = good == 4'hf ? good : good + 4'd1;
    assign bad_next   = bad == 4'hf ? bad : bad + 4'd1;

    // set on the edge that clears locked, so the sticky bit never lags it
    assign loss_event = tracking && window_done && !in_tolerance && locked && bad_next >= loss_windows;

    // cleared whenever the loop is not tracking, so standby never leaves locked set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked   <= 1'b0;
            good     <= 4'd0;
            bad      <= 4'd0;
            previous <= 6'sd0;
        end else if (!tracking) begin
            locked   <= 1'b0;
            good     <= 4'd0;
            bad      <= 4'd0;
            previous <= 6'sd0;
        end else if (window_done) begin
            previous <= error_clipped;
            if (in_tolerance) begin
                bad  <= 4'd0;
                good <= good_next;
                if (good_next >= lock_windows)
                    locked <= 1'b1;
            end else begin
                good <= 4'd0;
                if (locked) begin
                    bad <= bad_next;
                    if (bad_next >= loss_windows) begin
                        locked <= 1'b0;
                        bad    <= 4'd0;
                    end
                end
            end
        end
    end

endmodule
