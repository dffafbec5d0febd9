module overquadclock_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        standby,
    output logic        recal,
    output logic        manual,
    output logic        band_write,
    output logic [4:0]  band_wdata,
    output logic [2:0]  lock_tolerance,
    output logic [2:0]  lock_windows,
    output logic [2:0]  loss_windows,
    output logic [3:0]  cal_tolerance,
    output logic [2:0]  relock_windows,

    input  logic [4:0]  band,
    input  logic        locked,
    input  logic        loss_event,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [11:0] last_count
);

    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] BAND    = 4'd1;
    localparam logic [3:0] STATUS  = 4'd2;
    localparam logic [3:0] COUNT   = 4'd3;
    localparam logic [3:0] LOCKCFG = 4'd4;
    localparam logic [3:0] ID      = 4'd5;

    localparam logic [15:0] IDENTIFIER      = 16'h4f51;
    localparam logic [15:0] LOCKCFG_DEFAULT = 16'h4699;

    logic        loss_sticky;
    logic [15:0] lockcfg;
    logic [15:0] read_value;

    assign lock_tolerance = lockcfg[2:0];
    assign lock_windows   = lockcfg[5:3];
    assign loss_windows   = lockcfg[8:6];
    assign cal_tolerance  = lockcfg[12:9];
    assign relock_windows = lockcfg[15:13];

    assign band_write = reg_we && reg_addr == BAND && manual;
    assign band_wdata = reg_wdata[4:0];

    // control and configuration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable  <= 1'b0;
            standby <= 1'b0;
            recal   <= 1'b0;
            manual  <= 1'b0;
            lockcfg <= LOCKCFG_DEFAULT;
        end else begin
            recal <= 1'b0;
            if (reg_we && reg_addr == CTRL) begin
                enable  <= reg_wdata[0];
                standby <= reg_wdata[1];
                recal   <= reg_wdata[2];
                manual  <= reg_wdata[3];
            end
            if (reg_we && reg_addr == LOCKCFG)
                lockcfg <= reg_wdata;
        end
    end

    // loss of lock, sticky until a 1 is written
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            loss_sticky <= 1'b0;
        else if (loss_event)
            loss_sticky <= 1'b1;
        else if (reg_we && reg_addr == STATUS && reg_wdata[1])
            loss_sticky <= 1'b0;
    end

    // read port
    always_comb begin
        case (reg_addr)
            CTRL:    read_value = {12'd0, manual, recal, standby, enable};
            BAND:    read_value = {11'd0, band};
            STATUS:  read_value = {9'd0, state, cal_fail, cal_done, loss_sticky, locked};
            COUNT:   read_value = {4'd0, last_count};
            LOCKCFG: read_value = lockcfg;
            ID:      read_value = IDENTIFIER;
            default: read_value = 16'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= 16'd0;
        else if (reg_re)
            reg_rdata <= read_value;
    end

endmodule
