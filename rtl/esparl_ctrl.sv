// Esparl PLL controller
//
// Everything runs on REFCLK except a Gray counter on DIVCLK, whose synchronised value
// gives the divided-cycle counts for the band search, the trim and the lock monitor.
// The sequencer drives the analog controls through one output register, so the pins
// never glitch, and the APB-style register block sets the mode and reads back status.
// PHOK is taken on the falling edge of REFCLK, half a period clear of the REF edge that
// launches it, and a new NSEL reaches its pin only once the loop is open.
module esparl_ctrl #(
    parameter int TRIM_K        = 243,
    parameter int MIRROR_CYCLES = 32
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       divclk,
    input  logic       phok,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,

    output logic       en,
    output logic [3:0] band,
    output logic [4:0] icp,
    output logic [1:0] nsel,
    output logic [1:0] vset,
    output logic       loop_en,
    output logic       lock
);

    localparam int WIDTH = 11;

    logic             rst_sync_n;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] gray_sync;
    logic             phok_fall;
    logic             phok_sync;
    logic [1:0]       nsel_open;

    logic             window_start;
    logic             window_long;
    logic             window_repeat;
    logic             window_done;
    logic [WIDTH-1:0] window_count;
    logic             monitor_active;
    logic             loss;
    logic             loss_event;

    logic             enable;
    logic [1:0]       nsel_reg;
    logic             manual;
    logic [3:0]       band_manual;
    logic [4:0]       icp_manual;
    logic             restart;

    logic             seq_en;
    logic [3:0]       seq_band;
    logic [4:0]       seq_icp;
    logic [1:0]       seq_vset;
    logic             seq_loop_en;
    logic             seq_lock;
    logic             cal_fail;
    logic             search_fail;
    logic [2:0]       state_code;
    logic [WIDTH-1:0] mid_count;
    logic [WIDTH-1:0] side_count;

    esparl_reset_sync reset_sync (
        .clk       (refclk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // DIVCLK count
    esparl_gray_counter #(.WIDTH(WIDTH)) gray_counter (
        .divclk(divclk),
        .rst_n (rst_n),
        .gray  (gray)
    );

    esparl_sync #(.WIDTH(WIDTH)) gray_sync_flops (
        .clk  (refclk),
        .rst_n(rst_sync_n),
        .in   (gray),
        .out  (gray_sync)
    );

    // PHOK changes just after REFCLK rises, so it is sampled on the falling edge, where the
    // SDC times it. The synchroniser behind it keeps the latency that the lock rules count.
    always_ff @(negedge refclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phok_fall <= 1'b0;
        end else begin
            phok_fall <= phok;
        end
    end

    esparl_sync #(.WIDTH(1)) phok_sync_flops (
        .clk  (refclk),
        .rst_n(rst_sync_n),
        .in   (phok_fall),
        .out  (phok_sync)
    );

    esparl_window_count #(.WIDTH(WIDTH)) window (
        .clk          (refclk),
        .rst_n        (rst_sync_n),
        .gray_sync    (gray_sync),
        .start        (window_start),
        .long_window  (window_long),
        .repeat_window(window_repeat),
        .done         (window_done),
        .count        (window_count)
    );

    esparl_lock_monitor #(.WIDTH(WIDTH)) monitor (
        .clk         (refclk),
        .rst_n       (rst_sync_n),
        .active      (monitor_active),
        .phok        (phok_sync),
        .window_done (window_done),
        .window_count(window_count),
        .loss        (loss)
    );

    esparl_seq #(
        .TRIM_K       (TRIM_K),
        .MIRROR_CYCLES(MIRROR_CYCLES),
        .WIDTH        (WIDTH)
    ) seq (
        .clk           (refclk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .manual        (manual),
        .restart       (restart),
        .band_manual   (band_manual),
        .icp_manual    (icp_manual),
        .phok          (phok_sync),
        .window_done   (window_done),
        .window_count  (window_count),
        .loss          (loss),
        .window_start  (window_start),
        .window_long   (window_long),
        .window_repeat (window_repeat),
        .monitor_active(monitor_active),
        .loss_event    (loss_event),
        .en            (seq_en),
        .band          (seq_band),
        .icp           (seq_icp),
        .vset          (seq_vset),
        .loop_en       (seq_loop_en),
        .lock          (seq_lock),
        .cal_fail      (cal_fail),
        .search_fail   (search_fail),
        .state_code    (state_code),
        .mid_count     (mid_count),
        .side_count    (side_count)
    );

    esparl_regs #(.WIDTH(WIDTH)) regs (
        .clk         (refclk),
        .rst_n       (rst_sync_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .enable      (enable),
        .nsel        (nsel_reg),
        .manual      (manual),
        .band_manual (band_manual),
        .icp_manual  (icp_manual),
        .restart     (restart),
        .lock        (seq_lock),
        .loss_event  (loss_event),
        .cal_fail    (cal_fail),
        .search_fail (search_fail),
        .state       (state_code),
        .band        (seq_band),
        .icp         (seq_icp),
        .window_count(window_count),
        .mid_count   (mid_count),
        .side_count  (side_count)
    );

    // A CTRL write restarts the sequencer a cycle after NSEL is written, so the new ratio
    // waits here until the sequencer has opened the loop.
    always_ff @(posedge refclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            nsel_open <= 2'd0;
        end else if (!seq_loop_en) begin
            nsel_open <= nsel_reg;
        end
    end

    // output register
    always_ff @(posedge refclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            en      <= 1'b0;
            band    <= 4'd8;
            icp     <= 5'd15;
            nsel    <= 2'd0;
            vset    <= 2'd0;
            loop_en <= 1'b0;
            lock    <= 1'b0;
        end else begin
            en      <= seq_en;
            band    <= seq_band;
            icp     <= seq_icp;
            nsel    <= nsel_open;
            vset    <= seq_vset;
            loop_en <= seq_loop_en;
            lock    <= seq_lock;
        end
    end

endmodule
