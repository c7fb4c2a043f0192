// Start-up sequencer, band search, converter-current trim and lock
//
// After a restart we hold VSET at mid with the loop open and binary-search BAND for the
// 32-cycle count closest to 64. The trim then counts 128 cycles at mid and at the VSET level
// on the target's side, moves the band by one until the two counts bracket 256, and sets
// ICP + 1 = round(TRIM_K / chord) with a short division loop. The loop is released once the
// pd mirror has settled, and LOCK rises after 64 PHOK in a row. A loss of lock re-acquires
// once and then searches again, and two acquire timeouts in a row stop in the failed state.
module esparl_seq #(
    parameter int TRIM_K        = 243,
    parameter int MIRROR_CYCLES = 32,
    parameter int WIDTH         = 11
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             enable,
    input  logic             manual,
    input  logic             restart,
    input  logic [3:0]       band_manual,
    input  logic [4:0]       icp_manual,

    input  logic             phok,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    input  logic             loss,

    output logic             window_start,
    output logic             window_long,
    output logic             window_repeat,
    output logic             monitor_active,
    output logic             loss_event,

    output logic             en,
    output logic [3:0]       band,
    output logic [4:0]       icp,
    output logic [1:0]       vset,
    output logic             loop_en,
    output logic             lock,
    output logic             cal_fail,
    output logic             search_fail,
    output logic [2:0]       state_code,
    output logic [WIDTH-1:0] mid_count,
    output logic [WIDTH-1:0] side_count
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        SEARCH  = 3'd2,
        TRIM    = 3'd3,
        RELEASE = 3'd4,
        ACQUIRE = 3'd5,
        LOCKED  = 3'd6,
        FAILED  = 3'd7
    } state_t;

    typedef enum logic [1:0] {
        TRIM_MID    = 2'd0,
        TRIM_SIDE   = 2'd1,
        TRIM_CHECK  = 2'd2,
        TRIM_DIVIDE = 2'd3
    } trim_step_t;

    typedef enum logic [1:0] {
        MOVED_NONE = 2'd0,
        MOVED_UP   = 2'd1,
        MOVED_DOWN = 2'd2
    } moved_t;

    localparam int SETTLE_CYCLES   = 25;
    // The count reaches us through the output register, the DIVCLK flop and the two-flop
    // synchroniser, so a window starts 11 cycles after a step to give the analog its 8.
    localparam int STEP_WAIT       = 11;
    localparam int SEARCH_TARGET   = 64;
    localparam int TRIM_TARGET     = 256;
    localparam int RELEASE_CYCLES  = MIRROR_CYCLES > 8 ? MIRROR_CYCLES : 8;
    localparam int ACQUIRE_TIMEOUT = 250;
    localparam int LOCK_RUN        = 64;
    localparam int MIN_CHORD       = 4;
    localparam int DIVIDE_WIDTH    = 16;

    localparam logic [1:0] VSET_OFF  = 2'd0;
    localparam logic [1:0] VSET_LOW  = 2'd1;
    localparam logic [1:0] VSET_MID  = 2'd2;
    localparam logic [1:0] VSET_HIGH = 2'd3;

    state_t                  state;
    trim_step_t              trim_step;
    moved_t                  moved;
    logic [8:0]              timer;
    logic                    measuring;
    logic [3:0]              band_auto;
    logic [4:0]              icp_auto;
    logic [3:0]              trial_bit;
    logic [3:0]              best_band;
    logic [WIDTH-1:0]        best_error;
    logic                    faster;
    logic [3:0]              previous_band;
    logic [WIDTH-1:0]        previous_distance;
    logic [WIDTH-1:0]        previous_chord;
    logic [WIDTH-1:0]        chord;
    logic [5:0]              quotient;
    logic [DIVIDE_WIDTH-1:0] accumulator;
    logic [6:0]              phok_run;
    logic                    one_failed;
    logic                    one_loss;

    // search step
    logic [WIDTH-1:0] search_error;
    logic             search_keep;
    logic [3:0]       search_base;

    assign search_error = window_count >= WIDTH'(SEARCH_TARGET) ?
                          window_count - WIDTH'(SEARCH_TARGET) : WIDTH'(SEARCH_TARGET) - window_count;
    assign search_keep  = window_count >= WIDTH'(SEARCH_TARGET);
    assign search_base  = search_keep ? band_auto : band_auto & ~trial_bit;

    // trim check
    logic             bracketed;
    logic             reversed;
    logic             at_limit;
    logic [WIDTH-1:0] chord_now;
    logic [WIDTH-1:0] distance;

    assign bracketed = faster ? side_count <= WIDTH'(TRIM_TARGET) : side_count >= WIDTH'(TRIM_TARGET);
    assign reversed  = (moved == MOVED_UP && !faster) || (moved == MOVED_DOWN && faster);
    assign at_limit  = faster ? band_auto == 4'd15 : band_auto == 4'd0;
    assign chord_now = mid_count >= side_count ? mid_count - side_count : side_count - mid_count;
    assign distance  = side_count >= WIDTH'(TRIM_TARGET) ?
                       side_count - WIDTH'(TRIM_TARGET) : WIDTH'(TRIM_TARGET) - side_count;

    logic divide_more;
    assign divide_more = accumulator <= DIVIDE_WIDTH'(2 * TRIM_K) && quotient != 6'd33;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            trim_step         <= TRIM_MID;
            moved             <= MOVED_NONE;
            timer             <= '0;
            measuring         <= 1'b0;
            window_start      <= 1'b0;
            band_auto         <= 4'd8;
            icp_auto          <= 5'd15;
            trial_bit         <= 4'b1000;
            best_band         <= 4'd8;
            best_error        <= '1;
            faster            <= 1'b0;
            previous_band     <= 4'd8;
            previous_distance <= '0;
            previous_chord    <= '0;
            chord             <= '0;
            quotient          <= '0;
            accumulator       <= '0;
            mid_count         <= '0;
            side_count        <= '0;
            phok_run          <= '0;
            one_failed        <= 1'b0;
            one_loss          <= 1'b0;
            cal_fail          <= 1'b0;
            search_fail       <= 1'b0;
        end else begin
            window_start <= 1'b0;

            if (restart) begin
                if (enable) begin
                    state <= SETTLE;
                end else begin
                    state <= IDLE;
                end
                timer       <= '0;
                measuring   <= 1'b0;
                one_failed  <= 1'b0;
                one_loss    <= 1'b0;
                cal_fail    <= 1'b0;
                search_fail <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer     <= '0;
                            measuring <= 1'b0;
                            if (manual) begin
                                state <= RELEASE;
                            end else begin
                                state      <= SEARCH;
                                band_auto  <= 4'b1000;
                                trial_bit  <= 4'b1000;
                                best_error <= '1;
                                one_loss   <= 1'b0;
                            end
                        end
                    end

                    // binary search, keeping the closest count seen
                    SEARCH: begin
                        if (!measuring) begin
                            timer <= timer + 1'b1;
                            if (timer == 9'(STEP_WAIT - 1)) begin
                                window_start <= 1'b1;
                                measuring    <= 1'b1;
                            end
                        end else if (window_done) begin
                            timer     <= '0;
                            measuring <= 1'b0;
                            if (search_error < best_error) begin
                                best_error <= search_error;
                                best_band  <= band_auto;
                            end
                            // Band 0 is never a trial, so it gets a step of its own when
                            // every trial was slow.
                            if (trial_bit == 4'b0001 && search_base == 4'd0) begin
                                trial_bit <= 4'b0000;
                                band_auto <= 4'd0;
                            end else if (trial_bit == 4'b0001 || trial_bit == 4'b0000) begin
                                state     <= TRIM;
                                trim_step <= TRIM_MID;
                                moved     <= MOVED_NONE;
                                if (search_error >= best_error) begin
                                    band_auto <= best_band;
                                end
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                band_auto <= search_base | (trial_bit >> 1);
                            end
                        end
                    end

                    TRIM: begin
                        case (trim_step)
                            TRIM_MID, TRIM_SIDE: begin
                                if (!measuring) begin
                                    timer <= timer + 1'b1;
                                    if (timer == 9'(STEP_WAIT - 1)) begin
                                        window_start <= 1'b1;
                                        measuring    <= 1'b1;
                                    end
                                end else if (window_done) begin
                                    timer     <= '0;
                                    measuring <= 1'b0;
                                    if (trim_step == TRIM_MID) begin
                                        mid_count <= window_count;
                                        faster    <= window_count > WIDTH'(TRIM_TARGET);
                                        trim_step <= TRIM_SIDE;
                                    end else begin
                                        side_count <= window_count;
                                        trim_step  <= TRIM_CHECK;
                                    end
                                end
                            end

                            // accept the band, step to its neighbour, or settle for the nearest
                            TRIM_CHECK: begin
                                quotient <= '0;
                                if (bracketed) begin
                                    chord       <= chord_now;
                                    accumulator <= DIVIDE_WIDTH'(chord_now);
                                    trim_step   <= TRIM_DIVIDE;
                                end else if (reversed) begin
                                    cal_fail  <= 1'b1;
                                    trim_step <= TRIM_DIVIDE;
                                    if (previous_distance < distance) begin
                                        band_auto   <= previous_band;
                                        chord       <= previous_chord;
                                        accumulator <= DIVIDE_WIDTH'(previous_chord);
                                    end else begin
                                        chord       <= chord_now;
                                        accumulator <= DIVIDE_WIDTH'(chord_now);
                                    end
                                end else if (at_limit) begin
                                    cal_fail    <= 1'b1;
                                    chord       <= chord_now;
                                    accumulator <= DIVIDE_WIDTH'(chord_now);
                                    trim_step   <= TRIM_DIVIDE;
                                end else begin
                                    previous_band     <= band_auto;
                                    previous_distance <= distance;
                                    previous_chord    <= chord_now;
                                    if (faster) begin
                                        moved     <= MOVED_UP;
                                        band_auto <= band_auto + 1'b1;
                                    end else begin
                                        moved     <= MOVED_DOWN;
                                        band_auto <= band_auto - 1'b1;
                                    end
                                    trim_step         <= TRIM_MID;
                                    timer             <= '0;
                                end
                            end

                            // The quotient counts every q with (2q - 1) * chord <= 2 * TRIM_K,
                            // which is round(TRIM_K / chord) with halves rounded up.
                            TRIM_DIVIDE: begin
                                if (divide_more) begin
                                    quotient    <= quotient + 1'b1;
                                    accumulator <= accumulator + DIVIDE_WIDTH'({chord, 1'b0});
                                end else begin
                                    if (chord < WIDTH'(MIN_CHORD) || quotient == 6'd0 ||
                                        quotient > 6'd32) begin
                                        cal_fail <= 1'b1;
                                    end
                                    if (quotient == 6'd0) begin
                                        icp_auto <= 5'd0;
                                    end else if (quotient > 6'd32) begin
                                        icp_auto <= 5'd31;
                                    end else begin
                                        icp_auto <= 5'(quotient - 1'b1);
                                    end
                                    state <= RELEASE;
                                    timer <= '0;
                                end
                            end

                            default: ;
                        endcase
                    end

                    // wait for the pd mirror
                    RELEASE: begin
                        timer <= timer + 1'b1;
                        if (timer == 9'(RELEASE_CYCLES - 1)) begin
                            state    <= ACQUIRE;
                            timer    <= '0;
                            phok_run <= '0;
                        end
                    end

                    // A PHOK run under way at the timeout may still finish.
                    ACQUIRE: begin
                        phok_run <= phok ? phok_run + 1'b1 : '0;
                        if (timer != 9'h1ff) begin
                            timer <= timer + 1'b1;
                        end
                        if (phok && phok_run == 7'(LOCK_RUN - 1)) begin
                            state        <= LOCKED;
                            one_failed   <= 1'b0;
                            window_start <= 1'b1;
                        end else if (!phok && timer >= 9'(ACQUIRE_TIMEOUT - 1)) begin
                            timer     <= '0;
                            measuring <= 1'b0;
                            if (one_failed) begin
                                state       <= FAILED;
                                search_fail <= 1'b1;
                            end else if (manual) begin
                                one_failed <= 1'b1;
                                state      <= RELEASE;
                            end else begin
                                one_failed <= 1'b1;
                                state      <= SEARCH;
                                band_auto  <= 4'b1000;
                                trial_bit  <= 4'b1000;
                                best_error <= '1;
                                one_loss   <= 1'b0;
                            end
                        end
                    end

                    // one loss re-acquires, the second searches again
                    LOCKED: begin
                        if (loss) begin
                            timer     <= '0;
                            measuring <= 1'b0;
                            phok_run  <= '0;
                            if (!one_loss) begin
                                one_loss <= 1'b1;
                                state    <= ACQUIRE;
                            end else if (manual) begin
                                one_loss <= 1'b0;
                                state    <= RELEASE;
                            end else begin
                                state      <= SEARCH;
                                band_auto  <= 4'b1000;
                                trial_bit  <= 4'b1000;
                                best_error <= '1;
                                one_loss   <= 1'b0;
                            end
                        end
                    end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // analog controls
    always_comb begin
        en      = state != IDLE;
        loop_en = state == ACQUIRE || state == LOCKED || state == FAILED;
        case (state)
            SETTLE, SEARCH, RELEASE: vset = VSET_MID;
            TRIM: begin
                if (trim_step != TRIM_SIDE) begin
                    vset = VSET_MID;
                end else if (faster) begin
                    vset = VSET_LOW;
                end else begin
                    vset = VSET_HIGH;
                end
            end
            default: vset = VSET_OFF;
        endcase
    end

    assign band           = manual ? band_manual : band_auto;
    assign icp            = manual ? icp_manual : icp_auto;
    assign lock           = state == LOCKED;
    assign state_code     = state;
    assign window_long    = state == TRIM;
    assign window_repeat  = state == LOCKED;
    assign monitor_active = state == LOCKED;
    assign loss_event     = state == LOCKED && loss && !restart;

endmodule
