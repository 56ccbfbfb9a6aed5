//------------------------------------------------------------------------------
// llano_calibration.sv  range, code search and measured deviation trim
//------------------------------------------------------------------------------

module llano_calibration (
    input  logic       ref_clk,   // REF, 32 MHz
    input  logic       rst_n,     // active-low reset, asynchronous assert
    input  logic       pre,       // PRE from the prescaler, fc / 48, up to about 127 MHz
    output logic [8:0] code,
    output logic [5:0] trim,
    output logic       range,
    output logic       calup,
    output logic       caldn,
    output logic       done,
    output logic       fault
);

    localparam int START_CYCLES     = 128;
    localparam int SETTLE_CYCLES    = 16;
    localparam int WINDOW_CYCLES    = 512;
    localparam int STOP_CYCLES      = 32;
    localparam int COUNT_TARGET     = 1333;
    localparam int RANGE_CODE       = 440;
    localparam int TRIM_MIDDLE      = 32;

    // two CALUP less two CALDN counts at 525 MHz
    localparam logic signed [15:0] DEVIATION_TARGET = 16'sd350;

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
    // Sequence
    //--------------------------------------------------------------------------

    typedef enum logic [3:0] {START, RANGE_COUNT, SEARCH, LOWER, UPPER, TRIAL, EXTRA, FINISH, HOLD} stage_t;

    // Distance of a count from 1333.3, as |3 count - 4000|.
    function automatic logic [13:0] distance(input logic [11:0] value);
        logic [13:0] tripled;
        tripled = 14'(value) * 14'd3;
        return (tripled >= 14'd4000) ? tripled - 14'd4000 : 14'd4000 - tripled;
    endfunction

    // Distance of a summed difference from 350.
    function automatic logic [15:0] deviation_distance(input logic signed [15:0] value);
        logic signed [15:0] offset;
        offset = value - DEVIATION_TARGET;
        return (offset < 0) ? 16'(-offset) : 16'(offset);
    endfunction

    stage_t             stage;
    logic [6:0]         start_timer;
    logic [3:0]         bit_index;
    logic [8:0]         result;
    logic [8:0]         kept;
    logic [13:0]        lower_distance;
    logic               flagged;
    logic               beyond_reach;
    logic [2:0]         trim_bit;
    logic [5:0]         trim_result;
    logic [5:0]         trim_next;
    logic [1:0]         quarter;
    logic signed [15:0] sum;
    logic signed [15:0] sum_next;
    logic signed [15:0] sum_lower;
    logic signed [15:0] sum_upper;
    logic               upper_known;
    logic               extra_upper;
    logic               trial_kept;
    logic               take_upper;
    logic [5:0]         trim_final;
    logic signed [15:0] sum_final;

    assign kept = (count <= 12'(COUNT_TARGET)) ? code : result;

    // four counts a sum: CALUP, CALDN, CALUP, CALDN
    assign sum_next   = quarter[0] ? sum - $signed({4'd0, count}) : sum + $signed({4'd0, count});
    assign trial_kept = (sum_next >= DEVIATION_TARGET);
    assign trim_next  = trial_kept ? trim : trim_result;

    // nearer of TRIM and TRIM + 1 to 350
    assign take_upper = upper_known && (deviation_distance(sum_upper) < deviation_distance(sum_lower));
    assign trim_final = take_upper ? trim_result + 6'd1 : trim_result;
    assign sum_final  = take_upper ? sum_upper : sum_lower;

    // first TRIM trial, MSB set, CALUP first
    task automatic start_trim_search();
        stage    <= TRIAL;
        trim     <= 6'b100000;
        calup    <= 1'b1;
        trim_bit <= 3'd5;
        quarter  <= '0;
        sum      <= '0;
        launch   <= 1'b1;
    endtask

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            stage          <= START;
            start_timer    <= '0;
            bit_index      <= '0;
            result         <= '0;
            lower_distance <= '0;
            flagged        <= 1'b0;
            beyond_reach   <= 1'b0;
            trim_bit       <= '0;
            trim_result    <= '0;
            quarter        <= '0;
            sum            <= '0;
            sum_lower      <= '0;
            sum_upper      <= '0;
            upper_known    <= 1'b0;
            extra_upper    <= 1'b0;
            launch         <= 1'b0;
            code           <= '0;
            trim           <= 6'(TRIM_MIDDLE);
            range          <= 1'b0;
            calup          <= 1'b0;
            caldn          <= 1'b0;
            done           <= 1'b0;
            fault          <= 1'b0;
        end else begin
            launch <= 1'b0;
            if (measured && count == 12'd0)
                flagged <= 1'b1;

            // the next count of a sum swaps CALUP and CALDN
            if ((stage == TRIAL || stage == EXTRA) && measured) begin
                sum     <= sum_next;
                quarter <= quarter + 2'd1;
                if (quarter != 2'd3) begin
                    calup  <= quarter[0];
                    caldn  <= !quarter[0];
                    launch <= 1'b1;
                end
            end

            case (stage)
                // bias and ring start-up
                START:
                    if (start_timer == 7'(START_CYCLES - 1)) begin
                        stage  <= RANGE_COUNT;
                        code   <= 9'(RANGE_CODE);
                        launch <= 1'b1;
                    end else begin
                        start_timer <= start_timer + 7'd1;
                    end

                // one count at code 440 with RANGE low
                RANGE_COUNT:
                    if (measured) begin
                        range     <= (count < 12'(COUNT_TARGET));
                        stage     <= SEARCH;
                        bit_index <= 4'd8;
                        code      <= 9'd256;
                        launch    <= 1'b1;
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
                            // CODE 511 is kept only on a count of 1333 or less
                            beyond_reach <= 1'b1;
                            code         <= kept;
                            start_trim_search();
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
                        beyond_reach   <= (result == 9'd0) && (count > 12'(COUNT_TARGET));
                        stage          <= UPPER;
                        code           <= result + 9'd1;
                        launch         <= 1'b1;
                    end

                UPPER:
                    if (measured) begin
                        if (distance(count) < lower_distance) begin
                            result       <= code;
                            beyond_reach <= (code == 9'd511) && (count <= 12'(COUNT_TARGET));
                        end else begin
                            code <= result;
                        end
                        start_trim_search();
                    end

                // TRIM bits MSB first, kept while the sum reaches 350
                TRIAL:
                    if (measured && quarter == 2'd3) begin
                        trim_result <= trim_next;
                        if (trial_kept)
                            sum_lower <= sum_next;
                        else
                            sum_upper <= sum_next;
                        sum   <= '0;
                        calup <= 1'b1;
                        caldn <= 1'b0;

                        // After the last trial only one sum is missing: at TRIM + 1
                        // when the bit was kept, at TRIM when it was dropped.
                        if (trim_bit != 3'd0) begin
                            trim_bit <= trim_bit - 3'd1;
                            trim     <= trim_next | (6'd1 << (trim_bit - 3'd1));
                            launch   <= 1'b1;
                        end else if (!trial_kept) begin
                            stage       <= EXTRA;
                            trim        <= trim_next;
                            upper_known <= 1'b1;
                            extra_upper <= 1'b0;
                            launch      <= 1'b1;
                        end else if (trim_next != 6'd63) begin
                            stage       <= EXTRA;
                            trim        <= trim_next + 6'd1;
                            upper_known <= 1'b1;
                            extra_upper <= 1'b1;
                            launch      <= 1'b1;
                        end else begin
                            stage       <= FINISH;
                            upper_known <= 1'b0;
                            calup       <= 1'b0;
                        end
                    end

                EXTRA:
                    if (measured && quarter == 2'd3) begin
                        if (extra_upper)
                            sum_upper <= sum_next;
                        else
                            sum_lower <= sum_next;
                        stage <= FINISH;
                        calup <= 1'b0;
                        caldn <= 1'b0;
                    end

                // CODE and TRIM held
                FINISH: begin
                    stage <= HOLD;
                    code  <= result;
                    calup <= 1'b0;
                    caldn <= 1'b0;
                    done  <= 1'b1;
                    if (flagged || (trim_result == 6'd0 && sum_lower <= 16'sd0)) begin
                        fault <= 1'b1;
                        trim  <= 6'(TRIM_MIDDLE);
                    end else begin
                        // A final CODE 511 whose count was at most 1333, or a final CODE 0
                        // whose count was above 1333, leaves 4.0 GHz past the DAC's reach.
                        fault <= beyond_reach
                              || (trim_final == 6'd0  && sum_final < DEVIATION_TARGET)
                              || (trim_final == 6'd63 && sum_final > DEVIATION_TARGET);
                        trim  <= trim_final;
                    end
                end

                default: ;
            endcase
        end

endmodule
