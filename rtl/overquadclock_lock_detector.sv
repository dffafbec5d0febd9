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

    localparam logic [11:0] TARGET = 12'd1024;

    logic [11:0] error;
    logic        in_tolerance;
    logic [3:0]  good;
    logic [3:0]  bad;
    logic [3:0]  good_next;
    logic [3:0]  bad_next;

    assign error        = count >= TARGET ? count - TARGET : TARGET - count;
    assign in_tolerance = error <= {8'd0, tolerance};
    assign good_next    = good == 4'hf ? good : good + 4'd1;
    assign bad_next     = bad == 4'hf ? bad : bad + 4'd1;

    // set on the edge that clears locked, so the sticky bit never lags it
    assign loss_event = tracking && window_done && !in_tolerance && locked && bad_next >= loss_windows;

    // cleared whenever the loop is not tracking, so standby never leaves locked set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked <= 1'b0;
            good   <= 4'd0;
            bad    <= 4'd0;
        end else begin
            if (!tracking) begin
                locked <= 1'b0;
                good   <= 4'd0;
                bad    <= 4'd0;
            end else if (window_done) begin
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
    end

endmodule
