module overquadclock_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cnt_mark,
    input  logic        cnt_clr,
    input  logic [11:0] count_a,
    input  logic [11:0] count_b,
    output logic [11:0] count
);

    logic        gate_a;
    logic [11:0] previous_a;
    logic [11:0] previous_b;

    // while a mark is high, the counter it has just closed less that counter's reading at its
    // previous close; the open counter is still rippling and is never read
    assign count = gate_a ? count_a - previous_a : count_b - previous_b;

    // copy of the counter's window toggle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_a     <= 1'b0;
            previous_a <= 12'd0;
            previous_b <= 12'd0;
        end else if (cnt_clr) begin
            gate_a     <= 1'b0;
            previous_a <= 12'd0;
            previous_b <= 12'd0;
        end else if (cnt_mark) begin
            gate_a <= !gate_a;
            if (gate_a)
                previous_a <= count_a;
            else
                previous_b <= count_b;
        end
    end

endmodule
