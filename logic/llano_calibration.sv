//------------------------------------------------------------------------------
// llano_calibration.sv  DAC code search and deviation trim
//------------------------------------------------------------------------------

module llano_calibration (
    input  logic       ref_clk,   // REF, 32 MHz
    input  logic       rst_n,     // active-low reset, asynchronous assert
    input  logic       pre,       // PRE from the prescaler, fc / 48, up to about 106 MHz
    output logic [8:0] code,
    output logic [4:0] trim,
    output logic       done,
    output logic       fault
);

    // TRIM_STEPS and TRIM_THRESHOLDS, written from calibration/trim_table.txt
    `include "llano_trim_table.svh"

    localparam int START_CYCLES  = 128;
    localparam int SETTLE_CYCLES = 16;
    localparam int WINDOW_CYCLES = 512;
    localparam int STOP_CYCLES   = 32;
    localparam int COUNT_TARGET  = 1333;
    localparam int TRIM_MIDDLE   = 16;
    localparam int PAIR_COUNTS   = 16;

    //--------------------------------------------------------------------------
    // Reset release
    //--------------------------------------------------------------------------

    // Reset is asserted at once and released through two flops in each clock
    // domain. The PRE side stays in reset until PRE has run for two cycles.
    logic [1:0] ref_reset_chain;
    logic [1:0] pre_reset_chain;
    logic       ref_rst_n;
    logic       pre_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_chain <= '0;
        else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};

    always_ff @(posedge pre or negedge rst_n)
        if (!rst_n) pre_reset_chain <= '0;
        else        pre_reset_chain <= {pre_reset_chain[0], 1'b1};

    assign ref_rst_n = ref_reset_chain[1];
    assign pre_rst_n = pre_reset_chain[1];

    //--------------------------------------------------------------------------
    // PRE counter
    //--------------------------------------------------------------------------

    // gate_chain holds the synchroniser (bits 0 and 1) and the last seen gate
    // (bit 2), which is also the acknowledge back to REF. The count restarts
    // at 1 on the first cycle of an open gate, so it holds the number of PRE
    // edges within the window, and it stays frozen while the gate is shut.
    // The counter is three nibbles, each carry and the stop at 4095 being a
    // flop set one cycle ahead, so that no long carry or compare lies in the
    // 4.5 ns PRE cycle. low_top and middle_top are set while their nibble is
    // 15.
    logic        gate;
    logic [2:0]  gate_chain;
    logic [3:0]  count_low;
    logic [3:0]  count_middle;
    logic [3:0]  count_high;
    logic        low_top;
    logic        middle_top;
    logic        count_full;
    logic [11:0] pre_count;

    always_ff @(posedge pre or negedge pre_rst_n)
        if (!pre_rst_n) begin
            gate_chain   <= '0;
            count_low    <= '0;
            count_middle <= '0;
            count_high   <= '0;
            low_top      <= 1'b0;
            middle_top   <= 1'b0;
            count_full   <= 1'b0;
        end else begin
            gate_chain <= {gate_chain[1:0], gate};
            if (gate_chain[1] && !gate_chain[2]) begin
                count_low    <= 4'd1;
                count_middle <= '0;
                count_high   <= '0;
                low_top      <= 1'b0;
                middle_top   <= 1'b0;
                count_full   <= 1'b0;
            end else if (gate_chain[1] && !count_full) begin
                count_low <= count_low + 4'd1;
                low_top   <= (count_low == 4'he);
                if (low_top) begin
                    count_middle <= count_middle + 4'd1;
                    middle_top   <= (count_middle == 4'he);
                end
                if (low_top && middle_top)
                    count_high <= count_high + 4'd1;
                count_full <= (count_low == 4'he) && middle_top && (count_high == 4'hf);
            end
        end

    assign pre_count = {count_high, count_middle, count_low};

    //--------------------------------------------------------------------------
    // Count window
    //--------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, STOP} phase_t;

    phase_t      phase;
    logic [8:0]  phase_timer;
    logic [1:0]  acknowledge_chain;
    logic        counting;
    logic        started;
    logic        launch;
    logic        measured;
    logic [11:0] count;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) acknowledge_chain <= '0;
        else            acknowledge_chain <= {acknowledge_chain[0], gate_chain[2]};

    assign counting = acknowledge_chain[1];

    // The count bus is read only once the acknowledge has fallen, when the PRE
    // counter is frozen. A PRE that never acknowledges, or never lets go
    // within STOP_CYCLES, gives a count of 0 rather than a hang.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            phase       <= IDLE;
            phase_timer <= '0;
            gate        <= 1'b0;
            started     <= 1'b0;
            measured    <= 1'b0;
            count       <= '0;
        end else begin
            measured <= 1'b0;
            case (phase)
                IDLE:
                    if (launch) begin
                        phase       <= SETTLE;
                        phase_timer <= '0;
                    end
                SETTLE:
                    if (phase_timer == 9'(SETTLE_CYCLES - 1)) begin
                        phase       <= WINDOW;
                        phase_timer <= '0;
                        gate        <= 1'b1;
                    end else begin
                        phase_timer <= phase_timer + 9'd1;
                    end
                WINDOW:
                    if (phase_timer == 9'(WINDOW_CYCLES - 1)) begin
                        phase       <= STOP;
                        phase_timer <= '0;
                        gate        <= 1'b0;
                        started     <= counting;
                    end else begin
                        phase_timer <= phase_timer + 9'd1;
                    end
                STOP:
                    if (!counting || phase_timer == 9'(STOP_CYCLES - 1)) begin
                        phase    <= IDLE;
                        count    <= (started && !counting) ? pre_count : 12'd0;
                        measured <= 1'b1;
                    end else begin
                        phase_timer <= phase_timer + 9'd1;
                    end
                default:
                    phase <= IDLE;
            endcase
        end

    //--------------------------------------------------------------------------
    // Trim from the summed difference
    //--------------------------------------------------------------------------

    logic signed [15:0] difference;
    logic        [4:0]  reached;

    always_comb begin
        reached = '0;
        for (int step = 0; step < TRIM_STEPS; step++)
            if (difference >= $signed({1'b0, TRIM_THRESHOLDS[16 * step +: 16]}))
                reached = reached + 5'd1;
    end

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------

    typedef enum logic [2:0] {START, SEARCH, LOWER, UPPER, PREPARE, PAIRS, FINISH, HOLD} stage_t;

    // Distance of a count from 1333.3, as |3 count - 4000|.
    function automatic logic [13:0] distance(input logic [11:0] value);
        logic [13:0] tripled;
        tripled = 14'(value) * 14'd3;
        return (tripled >= 14'd4000) ? tripled - 14'd4000 : 14'd4000 - tripled;
    endfunction

    stage_t      stage;
    logic [6:0]  start_timer;
    logic [3:0]  bit_index;
    logic [8:0]  result;
    logic [8:0]  kept;
    logic [13:0] lower_distance;
    logic [3:0]  pair;
    logic        flagged;
    logic [8:0]  code_a;
    logic [9:0]  code_b;

    // CODEA clears the three low bits, so NA / 8 = 32 + CODEA / 8 exactly.
    assign code_a = {result[8:3], 3'b000};
    assign code_b = {1'b0, code_a} - (10'd32 + {4'd0, result[8:3]});
    assign kept   = (count <= 12'(COUNT_TARGET)) ? code : result;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            stage          <= START;
            start_timer    <= '0;
            bit_index      <= '0;
            result         <= '0;
            lower_distance <= '0;
            pair           <= '0;
            flagged        <= 1'b0;
            difference     <= '0;
            launch         <= 1'b0;
            code           <= '0;
            trim           <= 5'(TRIM_MIDDLE);
            done           <= 1'b0;
            fault          <= 1'b0;
        end else begin
            launch <= 1'b0;
            if (measured && count == 12'd0)
                flagged <= 1'b1;

            case (stage)
                // bias and ring start-up
                START:
                    if (start_timer == 7'(START_CYCLES - 1)) begin
                        stage     <= SEARCH;
                        bit_index <= 4'd8;
                        code      <= 9'd256;
                        launch    <= 1'b1;
                    end else begin
                        start_timer <= start_timer + 7'd1;
                    end

                // one bit a count, MSB first
                SEARCH:
                    if (measured) begin
                        result <= kept;
                        if (bit_index != 4'd0) begin
                            bit_index <= bit_index - 4'd1;
                            code      <= kept | (9'd1 << (bit_index - 4'd1));
                            launch    <= 1'b1;
                        end else if (kept == 9'd511) begin
                            stage <= PREPARE;
                        end else begin
                            stage  <= LOWER;
                            code   <= kept;
                            launch <= 1'b1;
                        end
                    end

                // nearer of CODE and CODE + 1
                LOWER:
                    if (measured) begin
                        lower_distance <= distance(count);
                        stage          <= UPPER;
                        code           <= result + 9'd1;
                        launch         <= 1'b1;
                    end

                UPPER:
                    if (measured) begin
                        if (distance(count) < lower_distance)
                            result <= code;
                        stage <= PREPARE;
                    end

                // alternating pairs at CODEA and CODEB
                PREPARE:
                    if (code_b[9]) begin
                        flagged <= 1'b1;
                        stage   <= FINISH;
                    end else begin
                        stage  <= PAIRS;
                        pair   <= '0;
                        code   <= code_a;
                        launch <= 1'b1;
                    end

                PAIRS:
                    if (measured) begin
                        if (!pair[0]) begin
                            difference <= difference + $signed({4'd0, count});
                            code       <= code_b[8:0];
                        end else begin
                            difference <= difference - $signed({4'd0, count});
                            code       <= code_a;
                        end
                        if (pair == 4'(PAIR_COUNTS - 1)) begin
                            stage <= FINISH;
                        end else begin
                            pair   <= pair + 4'd1;
                            launch <= 1'b1;
                        end
                    end

                // searched code held, trim set
                FINISH: begin
                    stage <= HOLD;
                    code  <= result;
                    done  <= 1'b1;
                    if (flagged || difference <= 16'sd0) begin
                        fault <= 1'b1;
                        trim  <= 5'(TRIM_MIDDLE);
                    end else begin
                        trim  <= reached;
                    end
                end

                default: ;
            endcase
        end

endmodule
