// Start-up calibration of the SituTune filter by a successive-approximation search on the oscillation count.
module situtune_cal #(
    parameter int TYPICAL_CODE    = 30,   // reset code, 15.7 MHz at tt, 12.2 to 20.5 over the corners
    // 256 half-periods at 20 MHz, scaled to the middle of the oscillation's offset from the
    // bandpass f0 at the trimmed code: 12.27% under at tt, 11.31% (ff_cold) to 13.45% (ss_hot)
    // over the corners and 13.89% at the worst crossing (osc bench, extracted). The middle,
    // 12.6%, gives 223.7, and a whole count decides alike against 223.
    parameter int TARGET          = 223,
    parameter int START_CYCLES    = 40,
    parameter int KICK_CYCLES     = 2,
    parameter int SETTLE_CYCLES   = 16,
    parameter int WINDOW_CYCLES   = 128,
    parameter int HANDOVER_CYCLES = 8,
    parameter int RESTORE_CYCLES  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       warm,
    input  logic [6:0] code_in,
    input  logic       osc,
    output logic [6:0] code,
    output logic       done,
    output logic       err,
    output logic       win,
    output logic       cal,
    output logic       kick
);

    localparam int COUNT_BITS = 10;  // each edge, saturates above 160 MHz
    localparam int TIMER_BITS = 8;

    typedef enum logic [2:0] {
        IDLE,
        START,
        SETTLE,
        WINDOW,
        HANDOVER,
        RESTORE
    } phase_t;

    // ENABLE SYNCHRONISER

    // en already high when reset is released counts as a rising edge, so a
    // block held enabled through power-up calibrates once.
    logic [1:0] en_sync;
    logic       en_last;
    logic       en_now;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync <= 2'b00;
            en_last <= 1'b0;
        end else begin
            en_sync <= {en_sync[0], en};
            en_last <= en_sync[1];
        end
    end

    assign en_now = en_sync[1];

    // SEQUENCER

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [6:0]            held_code;
    logic [2:0]            trial_bit;
    logic                  count_clear;
    logic                  count_open;
    logic [COUNT_BITS:0]   count_now;
    logic [6:0]            decided_code;
    logic                  last_cycle;

    always_comb begin
        case (phase)
            START:    last_cycle = (timer == TIMER_BITS'(START_CYCLES - 1));
            SETTLE:   last_cycle = (timer == TIMER_BITS'(SETTLE_CYCLES - 1));
            WINDOW:   last_cycle = (timer == TIMER_BITS'(WINDOW_CYCLES - 1));
            HANDOVER: last_cycle = (timer == TIMER_BITS'(HANDOVER_CYCLES - 1));
            RESTORE:  last_cycle = (timer == TIMER_BITS'(RESTORE_CYCLES - 1));
            default:  last_cycle = 1'b0;
        endcase
    end

    always_comb begin
        decided_code = code;
        if (count_now > (COUNT_BITS + 1)'(TARGET))
            decided_code[trial_bit] = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            code        <= 7'(TYPICAL_CODE);
            held_code   <= 7'(TYPICAL_CODE);
            trial_bit   <= 3'd6;
            done        <= 1'b0;
            err         <= 1'b0;
            cal         <= 1'b0;
            kick        <= 1'b0;
            count_clear <= 1'b0;
            count_open  <= 1'b0;
        end else if (phase != IDLE && !en_now) begin
            // Abort restores the code held before the rising edge of en and
            // leaves done and err low.
            phase       <= IDLE;
            timer       <= '0;
            code        <= held_code;
            done        <= 1'b0;
            err         <= 1'b0;
            cal         <= 1'b0;
            kick        <= 1'b0;
            count_clear <= 1'b0;
            count_open  <= 1'b0;
        end else begin
            timer <= (last_cycle || phase == IDLE) ? '0 : timer + 1'b1;
            kick  <= 1'b0;

            case (phase)
                IDLE: begin
                    if (en_now && !en_last) begin
                        phase     <= START;
                        held_code <= code;
                        done      <= 1'b0;
                        err       <= 1'b0;
                        cal       <= 1'b1;
                        kick      <= 1'b1;
                        // A warm start decides bit 0 afresh, so code_in[0] is unused.
                        if (warm) begin
                            code      <= {code_in[6:1], 1'b1};
                            trial_bit <= 3'd0;
                        end else begin
                            code      <= 7'b100_0000;
                            trial_bit <= 3'd6;
                        end
                    end
                end

                START: begin
                    kick <= (timer < TIMER_BITS'(KICK_CYCLES - 1));
                    if (last_cycle) begin
                        phase       <= SETTLE;
                        count_clear <= 1'b1;
                    end
                end

                SETTLE: begin
                    if (last_cycle) begin
                        phase       <= WINDOW;
                        count_clear <= 1'b0;
                        count_open  <= 1'b1;
                    end
                end

                WINDOW: begin
                    if (last_cycle) begin
                        phase      <= HANDOVER;
                        count_open <= 1'b0;
                    end
                end

                // The count is frozen by now and is read without a handshake,
                // so a stopped oscillator can never hold the sequencer.
                HANDOVER: begin
                    if (last_cycle) begin
                        code  <= decided_code;
                        if (count_now < (COUNT_BITS + 1)'(TARGET / 2))
                            err <= 1'b1;
                        if (trial_bit == 3'd0) begin
                            phase <= RESTORE;
                            cal   <= 1'b0;
                            if (decided_code == 7'd0 || decided_code == 7'd127)
                                err <= 1'b1;
                        end else begin
                            // A large code step can collapse the oscillation while the
                            // gain servo follows the new bias, so each new trial gets a
                            // one-cycle kick.
                            phase       <= SETTLE;
                            count_clear <= 1'b1;
                            kick        <= 1'b1;
                            trial_bit   <= trial_bit - 1'b1;
                            code        <= decided_code | (7'd1 << (trial_bit - 1'b1));
                        end
                    end
                end

                RESTORE: begin
                    if (last_cycle) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // OSC DOMAIN COUNTER

    // Each edge of osc is counted by its own counter, whose enable is the
    // window request sampled on the opposite edge, so the count can be odd.
    // win selects the enable that moved last, so the counted edges are those
    // inside win. It can glitch for one gate delay at the window edges and
    // must be judged at its settled value.
    logic                  osc_reset;
    logic                  open_rise;
    logic                  open_fall;
    logic                  enable_rise;
    logic                  enable_fall;
    logic [COUNT_BITS-1:0] count_rise;
    logic [COUNT_BITS-1:0] count_fall;

    assign osc_reset = !rst_n || count_clear;

    always_ff @(posedge osc or posedge osc_reset) begin
        if (osc_reset) begin
            open_rise   <= 1'b0;
            enable_fall <= 1'b0;
        end else begin
            open_rise   <= count_open;
            enable_fall <= open_fall;
        end
    end

    always_ff @(negedge osc or posedge osc_reset) begin
        if (osc_reset) begin
            open_fall   <= 1'b0;
            enable_rise <= 1'b0;
        end else begin
            open_fall   <= count_open;
            enable_rise <= open_rise;
        end
    end

    always_ff @(posedge osc or posedge osc_reset) begin
        if (osc_reset)
            count_rise <= '0;
        else if (enable_rise && count_rise != '1)
            count_rise <= count_rise + 1'b1;
    end

    always_ff @(negedge osc or posedge osc_reset) begin
        if (osc_reset)
            count_fall <= '0;
        else if (enable_fall && count_fall != '1)
            count_fall <= count_fall + 1'b1;
    end

    assign count_now = {1'b0, count_rise} + {1'b0, count_fall};
    assign win       = osc ? enable_fall : enable_rise;

endmodule
