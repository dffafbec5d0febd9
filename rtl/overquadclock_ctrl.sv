module overquadclock_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,

    input  logic [11:0] count_a,
    input  logic [11:0] count_b,
    input  logic        vwin,

    output logic        bias_en,
    output logic        vco_en,
    output logic        div_en,
    output logic        cp_en,
    output logic        cp_preset,
    output logic [4:0]  band,
    output logic        cnt_mark,
    output logic        cnt_clr,
    output logic        aac_fast,
    output logic        locked
);

    logic        enable;
    logic        standby;
    logic        recal;
    logic        manual;
    logic        band_write;
    logic [4:0]  band_wdata;
    logic [2:0]  lock_tolerance;
    logic [2:0]  lock_windows;
    logic [2:0]  loss_windows;
    logic [3:0]  cal_tolerance;
    logic [2:0]  relock_windows;
    logic [2:0]  state;
    logic        tracking;
    logic        window_done;
    logic [11:0] last_count;
    logic        cal_done;
    logic        cal_fail;
    logic        loss_event;
    logic        relock;
    logic [11:0] window_count;

    overquadclock_registers registers (
        .clk, .rst_n,
        .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
        .enable, .standby, .recal, .manual, .band_write, .band_wdata,
        .lock_tolerance, .lock_windows, .loss_windows, .cal_tolerance, .relock_windows,
        .band, .locked, .loss_event, .cal_done, .cal_fail, .state, .last_count
    );

    overquadclock_window window (
        .clk, .rst_n,
        .cnt_mark, .cnt_clr, .count_a, .count_b,
        .count(window_count)
    );

    overquadclock_sequencer sequencer (
        .clk, .rst_n,
        .enable, .standby, .recal, .manual, .band_write, .band_wdata, .cal_tolerance,
        .count(window_count), .locked,
        .bias_en, .vco_en, .div_en, .cp_en, .cp_preset, .band, .cnt_mark, .cnt_clr, .aac_fast,
        .state, .tracking, .window_done, .last_count, .cal_done, .cal_fail, .relock
    );

    overquadclock_lock_detector lock_detector (
        .clk, .rst_n,
        .tracking, .window_done, .count(last_count), .vwin, .relock, .cal_done,
        .tolerance(lock_tolerance), .lock_windows, .loss_windows, .relock_windows,
        .locked, .loss_event
    );

endmodule
