//------------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of llano_calibration
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module logic_tb;

    localparam real REF_HALF_NS      = 15.625;
    localparam real WINDOW_NS        = 16000.0;
    localparam int  COUNT_FULL       = 4095;
    localparam int  COUNT_TARGET     = 1333;
    localparam int  RANGE_CODE       = 440;
    localparam int  TRIM_MIDDLE      = 32;
    localparam int  DEVIATION_TARGET = 350;
    localparam int  DONE_BOUND       = 25000;
    localparam int  HOLD_CYCLES      = 200;
    localparam int  MAX_WINDOWS      = 64;
    localparam int  SUM_BASE         = 1333;
    localparam real SETTLE_NS        = 300.0;
    localparam real PROBE_NS         = 100.0;
    localparam real COUNT_HZ         = 3.0e6;
    localparam real CENTRE_HZ        = 4.0e9;

    // what a count is taken at
    typedef struct packed {
        logic       range;
        logic       calup;
        logic       caldn;
        logic [5:0] trim;
        logic [8:0] code;
    } setting_t;

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------

    logic       ref_clk      = 1'b0;
    logic       rst_n        = 1'b1;
    logic       pre_scripted = 1'b0;
    logic       pre;
    logic [8:0] code;
    logic [5:0] trim;
    logic       range;
    logic       calup;
    logic       caldn;
    logic       done;
    logic       fault;
    setting_t   applied;

    llano_calibration dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .pre     (pre),
        .code    (code),
        .trim    (trim),
        .range   (range),
        .calup   (calup),
        .caldn   (caldn),
        .done    (done),
        .fault   (fault)
    );

    assign applied = {range, calup, caldn, trim, code};

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    function automatic string describe(input setting_t value);
        return $sformatf("code=%0d range=%0d trim=%0d calup=%0d caldn=%0d", value.code, value.range, value.trim,
                         value.calup, value.caldn);
    endfunction

    //--------------------------------------------------------------------------
    // Real-number model
    //--------------------------------------------------------------------------

`ifdef LLANO_MODEL
    // The plant drives PRE from the calibration's own settings. The probe, a
    // second copy, first steps through every code at both ranges (TRIM 32,
    // CALUP and CALDN low), and after done through every TRIM under CALUP and
    // CALDN at the final code and range. LLANO_MODEL names the parameter file
    // of the corner LLANO_CORNER.

    logic       ring_run    = 1'b0;
    logic       probe_run   = 1'b1;
    logic [8:0] probe_code  = '0;
    logic [5:0] probe_trim  = 6'(TRIM_MIDDLE);
    logic       probe_range = 1'b0;
    logic       probe_calup = 1'b0;
    logic       probe_caldn = 1'b0;
    logic       pre_model;
    logic       pre_probe;
    real        plant_carrier;
    real        plant_phase;
    real        probe_carrier;
    real        probe_phase;
    real        carrier_idle [0:1][0:511];
    real        carrier_up   [0:63];
    real        carrier_down [0:63];
    bit         swept_codes  = 1'b0;
    bit         swept_trims  = 1'b0;

    llano_modulator_model #(.PARAMETERS(`LLANO_MODEL)) plant (
        .vref         (0.40),
        .vsub         (0.40),
        .code         (code),
        .trim         (trim),
        .range        (range),
        .calup        (calup),
        .caldn        (caldn),
        .run          (ring_run),
        .pre          (pre_model),
        .carrier_hz   (plant_carrier),
        .phase_cycles (plant_phase)
    );

    llano_modulator_model #(.PARAMETERS(`LLANO_MODEL)) probe (
        .vref         (0.40),
        .vsub         (0.40),
        .code         (probe_code),
        .trim         (probe_trim),
        .range        (probe_range),
        .calup        (probe_calup),
        .caldn        (probe_caldn),
        .run          (probe_run),
        .pre          (pre_probe),
        .carrier_hz   (probe_carrier),
        .phase_cycles (probe_phase)
    );

    initial begin : sweep_codes
        for (int setting = 0; setting < 2; setting++)
            for (int value = 0; value < 512; value++) begin
                probe_range = setting[0];
                probe_code  = 9'(value);
                #(PROBE_NS);
                carrier_idle[setting][value] = probe_carrier;
            end
        probe_run   = 1'b0;
        swept_codes = 1'b1;
    end

    task automatic sweep_trims;
        wait (swept_codes);
        probe_code  = code;
        probe_range = range;
        probe_run   = 1'b1;
        for (int value = 0; value < 64; value++) begin
            probe_trim  = 6'(value);
            probe_calup = 1'b1;
            probe_caldn = 1'b0;
            #(PROBE_NS);
            carrier_up[value] = probe_carrier;
            probe_calup = 1'b0;
            probe_caldn = 1'b1;
            #(PROBE_NS);
            carrier_down[value] = probe_carrier;
        end
        probe_run   = 1'b0;
        swept_trims = 1'b1;
    endtask

    // the model's summed difference of two pairs
    function automatic real model_sum(input int value);
        return 2.0 * (carrier_up[value] - carrier_down[value]) / COUNT_HZ;
    endfunction

    assign pre = pre_model;
`else
    assign pre = pre_scripted;
`endif

    //--------------------------------------------------------------------------
    // Case settings
    //--------------------------------------------------------------------------

    string name;
    int    law_offset;
    int    range_offset;
    int    law_rise;
    int    law_scale;
    int    deviation_offset;
    int    deviation_slope;
    int    override [0:MAX_WINDOWS - 1];
    bit    pre_absent;
    real   pre_delay_ns;
    int    pre_dies_window;
    int    pre_gap_window;
    int    reset_window;
    int    expect_code;
    int    expect_trim;
    bit    expect_range;
    bit    expect_fault;
    int    expect_windows;

    // One sum of four counts at window first, two pairs whose differences
    // are first_pair and second_pair, around the count of code 300.
    task automatic script_sum(input int first, input int first_pair, input int second_pair);
        override[first]     = SUM_BASE + first_pair - first_pair / 2;
        override[first + 1] = SUM_BASE - first_pair / 2;
        override[first + 2] = SUM_BASE + second_pair - second_pair / 2;
        override[first + 3] = SUM_BASE - second_pair / 2;
    endtask

    // Every case starts from the base law. The idle count is 883 + 3 code / 2
    // at RANGE 0 and 1033 + 3 code / 2 at RANGE 1, so the count at code 440
    // (1543) leaves RANGE low and the search ends at code 300 (1333 counts,
    // 301 gives 1334), or at 200 with RANGE high. CALUP adds and CALDN takes
    // half of the difference 260 - 3 TRIM, so S = 520 - 6 TRIM. The trials
    // keep 16, 24 and 28 and drop 32, 30 and 29 (S = 346), and the sum at 28
    // (352) ends the search there. Windows 0 (RANGE), 1 to 9 (search), 10 and
    // 11 (nearer), 12 to 35 (six trials) and 36 to 39 (last sum).
    task automatic configure(output bit known);
        known            = 1'b1;
        law_offset       = 883;
        range_offset     = 1033;
        law_rise         = 3;
        law_scale        = 2;
        deviation_offset = 260;
        deviation_slope  = 3;
        pre_absent       = 1'b0;
        pre_delay_ns     = 0.0;
        pre_dies_window  = -1;
        pre_gap_window   = -1;
        reset_window     = -1;
        expect_code      = 300;
        expect_trim      = 28;
        expect_range     = 1'b0;
        expect_fault     = 1'b0;
        expect_windows   = 40;
        for (int index = 0; index < MAX_WINDOWS; index++)
            override[index] = -1;

`ifdef LLANO_MODEL
        // only the corner that LLANO_CORNER names, with no scripted PRE
        pre_absent = 1'b1;
        known      = (name == {"corner_", `LLANO_CORNER});
`else
        if (name == "law") begin
        end else if (name == "pre_late") begin
            pre_delay_ns = 2000.0;

        // nearer of CODE and CODE + 1, counted in windows 10 and 11
        end else if (name == "nearer_1330_1337") begin
            override[10] = 1330;
            override[11] = 1337;
        end else if (name == "nearer_1337_1330") begin
            override[10] = 1337;
            override[11] = 1330;
            expect_code  = 301;
        end else if (name == "nearer_1327_1335") begin
            override[10] = 1327;
            override[11] = 1335;
            expect_code  = 301;
        end else if (name == "nearer_1335_1327") begin
            override[10] = 1335;
            override[11] = 1327;

        // The first trial (code 256) counts 5000, which must saturate and
        // drop bit 8. The law then ends the search at 255 (1265 counts) and
        // the nearer step at 256 (1267). A wrapped 904 would keep bit 8 and
        // end at 300.
        end else if (name == "saturation") begin
            override[1] = 5000;
            expect_code = 256;

        // PRE never runs: every count is 0, so RANGE is set and every bit is
        // kept, and the nearer step is skipped at code 511
        end else if (name == "pre_stopped") begin
            pre_absent     = 1'b1;
            expect_code    = 511;
            expect_range   = 1'b1;
            expect_trim    = TRIM_MIDDLE;
            expect_fault   = 1'b1;
            expect_windows = 38;

        // PRE stops half way through the trial of code 304 and never
        // acknowledges its stop, so 304 and every later bit are kept
        end else if (name == "pre_dies") begin
            pre_dies_window = 5;
            expect_code     = 319;
            expect_trim     = TRIM_MIDDLE;
            expect_fault    = 1'b1;

        // reset in the search (window 5) and in the trim search (window 20)
        end else if (name == "reset_code") begin
            reset_window = 5;
        end else if (name == "reset_trim") begin
            reset_window = 20;

        // Code ends: 700 + code never passes 1333 and 1400 + code always
        // does, so 4.0 GHz lies past the DAC at either end and both fault
        // with the trim searched at that end.
        end else if (name == "code_511") begin
            law_offset     = 700;
            range_offset   = 700;
            law_rise       = 1;
            law_scale      = 1;
            expect_code    = 511;
            expect_range   = 1'b1;
            expect_fault   = 1'b1;
            expect_windows = 38;
        end else if (name == "code_0") begin
            law_offset   = 1400;
            range_offset = 1400;
            law_rise     = 1;
            law_scale    = 1;
            expect_code  = 0;
            expect_fault = 1'b1;

        // Either side of the reach at 511, on 4 counts a code from -711 or
        // -710 at both ranges. 1333 at 511 ends the search there. 1334 drops
        // bit 0, and the nearer step takes 511 (1334) over 510 (1330), unless
        // it counts 511 again as 1333.
        end else if (name == "code_511_1333") begin
            law_offset     = -711;
            range_offset   = -711;
            law_rise       = 4;
            law_scale      = 1;
            expect_code    = 511;
            expect_range   = 1'b1;
            expect_fault   = 1'b1;
            expect_windows = 38;
        end else if (name == "code_511_1334" || name == "code_511_recount") begin
            law_offset   = -710;
            range_offset = -710;
            law_rise     = 4;
            law_scale    = 1;
            expect_code  = 511;
            expect_range = 1'b1;
            if (name == "code_511_recount") begin
                override[11] = 1333;
                expect_fault = 1'b1;
            end

        // either side of the reach at 0, on 1334 + code and 1333 + code,
        // judged by the nearer step's count at 0
        end else if (name == "code_0_1334" || name == "code_0_1333") begin
            law_offset   = (name == "code_0_1334") ? 1334 : 1333;
            range_offset = law_offset;
            law_rise     = 1;
            law_scale    = 1;
            expect_code  = 0;
            expect_fault = (name == "code_0_1334");

        // RANGE either side of its count
        end else if (name == "range_1332") begin
            override[0]  = 1332;
            expect_code  = 200;
            expect_range = 1'b1;
        end else if (name == "range_1333") begin
            override[0] = 1333;

        // S = 820 - 10 TRIM keeps 32 and would drop 48 (340), whose sum is
        // replaced. Kept, 48 stays (49 and the last sum at 48 lie further
        // off); dropped, the search keeps 40 to 47 (350) and stays there.
        end else if (name == "trim_349_rising" || name == "trim_349_falling"
                  || name == "trim_351_rising" || name == "trim_351_falling") begin
            deviation_offset = 410;
            deviation_slope  = 5;
            if (name == "trim_349_rising")  script_sum(16, 170, 179);
            if (name == "trim_349_falling") script_sum(16, 179, 170);
            if (name == "trim_351_rising")  script_sum(16, 171, 180);
            if (name == "trim_351_falling") script_sum(16, 180, 171);
            expect_trim = (name == "trim_349_rising" || name == "trim_349_falling") ? 47 : 48;

        // last sum at 28 of 354 (a tie with 346 at 29) and of 355
        end else if (name == "trim_nearer_tie") begin
            script_sum(36, 177, 177);
        end else if (name == "trim_nearer_upper") begin
            script_sum(36, 178, 177);
            expect_trim = 29;

        // the last trial (29) kept at 352, and 351 at 30
        end else if (name == "trim_nearer_kept") begin
            script_sum(32, 176, 176);
            script_sum(36, 176, 175);
            expect_trim = 30;

        // ends of the trim's reach: S = 300 - 2 TRIM and 800 - 2 TRIM; at
        // 63 no last sum is taken
        end else if (name == "trim_end_0") begin
            deviation_offset = 150;
            deviation_slope  = 1;
            expect_trim      = 0;
            expect_fault     = 1'b1;
        end else if (name == "trim_end_63") begin
            deviation_offset = 400;
            deviation_slope  = 1;
            expect_trim      = 63;
            expect_fault     = 1'b1;
            expect_windows   = 36;

        // no difference, and a reversed one, at every TRIM
        end else if (name == "trim_flat") begin
            deviation_offset = 0;
            deviation_slope  = 0;
            expect_trim      = TRIM_MIDDLE;
            expect_fault     = 1'b1;
        end else if (name == "trim_reversed") begin
            deviation_offset = -20;
            deviation_slope  = 0;
            expect_trim      = TRIM_MIDDLE;
            expect_fault     = 1'b1;

        // PRE stopped for the first CALUP count of the third trial only
        end else if (name == "pre_gap_calup") begin
            pre_gap_window = 20;
            expect_trim    = TRIM_MIDDLE;
            expect_fault   = 1'b1;

        end else begin
            known = 1'b0;
        end
`endif
    endtask

    //--------------------------------------------------------------------------
    // Scripted PRE
    //--------------------------------------------------------------------------

    // The count of each window is set by the PRE period, exactly 16 us over
    // the wanted count, so that a window of 512 REF cycles holds that many
    // PRE edges whatever its phase. The period follows the settings and the
    // window number, and every change starts a new edge grid at a phase of
    // its own. The window number comes from the gate of the device, which
    // the testbench watches. New settings reach PRE only after SETTLE_NS, as
    // the DAC and ring would settle, so a window opened too early miscounts.
    setting_t settled;
    int  window;
    int  target;
    bit  pre_started;
    bit  pre_dead;
    bit  pre_paused;
    real half_period;
    real phase_fraction = 0.0;

    function automatic int scripted_count(input int index, input setting_t value);
        int base;
        int difference;
        if (pre_absent || !pre_started || pre_dead || pre_paused || $isunknown(value))
            return 0;
        if (index < MAX_WINDOWS && override[index] >= 0)
            return override[index];
        base       = (value.range ? range_offset : law_offset) + (law_rise * int'(value.code)) / law_scale;
        difference = deviation_offset - deviation_slope * int'(value.trim);
        if (value.calup && !value.caldn)
            return base + difference - difference / 2;
        if (value.caldn && !value.calup)
            return base - difference / 2;
        return base;
    endfunction

    always @(applied)
        settled <= #(SETTLE_NS) applied;

    always @(settled, window, pre_started, pre_dead, pre_paused) begin
        target      = scripted_count(window, settled);
        half_period = (target > 0) ? WINDOW_NS / (2.0 * target) : 0.0;
    end

    initial begin : edges
        real     grid_half;
        realtime grid_start;
        realtime wait_ns;
        int      grid_edge;
        forever begin
            if (half_period == 0.0) begin
                @(half_period);
            end else begin
                grid_half      = half_period;
                phase_fraction = phase_fraction + 0.6180339887;
                if (phase_fraction >= 1.0)
                    phase_fraction = phase_fraction - 1.0;
                grid_start = $realtime + 2.0 * grid_half * phase_fraction;
                grid_edge  = 0;
                while (half_period == grid_half) begin
                    grid_edge++;
                    wait_ns = grid_start + grid_edge * grid_half - $realtime;
                    #((wait_ns > 0.0) ? wait_ns : 0.0);
                    pre_scripted = ~pre_scripted;
                end
            end
        end
    end

    //--------------------------------------------------------------------------
    // Window log
    //--------------------------------------------------------------------------

    setting_t window_setting [0:MAX_WINDOWS - 1];
    int       window_target  [0:MAX_WINDOWS - 1];
    int       window_count   [0:MAX_WINDOWS - 1];
    int       measured_windows;
    setting_t open_setting;
    bit       setting_moved;

    always @(negedge dut.gate or negedge rst_n)
        window = !rst_n ? 0 : window + 1;

    always @(posedge dut.gate) begin
        open_setting = applied;
        if (window < MAX_WINDOWS) begin
            window_setting[window] = applied;
            window_target[window]  = (window == pre_dies_window || window == pre_gap_window) ? 0 : target;
        end
    end

    // settings held while the gate is open
    always @(applied)
        if (rst_n === 1'b1 && dut.gate === 1'b1 && applied !== open_setting)
            setting_moved = 1'b1;

    always @(posedge ref_clk)
        if (!rst_n) begin
            measured_windows = 0;
        end else if (dut.measured) begin
            if (measured_windows < MAX_WINDOWS)
                window_count[measured_windows] = dut.count;
            measured_windows++;
        end

    // PRE stops half way through its window for good, or is held for the
    // whole of one window
    always @(posedge dut.gate)
        if (window == pre_dies_window) begin
            #(WINDOW_NS / 2.0);
            pre_dead = 1'b1;
        end

    always @(posedge dut.gate)
        if (window == pre_gap_window) begin
            pre_paused = 1'b1;
            @(negedge dut.gate);
            pre_paused = 1'b0;
        end

    //--------------------------------------------------------------------------
    // Output watch
    //--------------------------------------------------------------------------

    // Unknown outputs count from the first reset. TRIM, CALUP and CALDN must
    // rest until the trim search, and departed records the window in which
    // they first moved. CALUP and CALDN are never high together.
    bit watching;
    bit unknown_seen [0:6];
    int departed;
    bit both_high;

    task automatic look;
        if (!watching)
            return;
        if ($isunknown(code))  note_unknown(0, "code");
        if ($isunknown(trim))  note_unknown(1, "trim");
        if ($isunknown(range)) note_unknown(2, "range");
        if ($isunknown(calup)) note_unknown(3, "calup");
        if ($isunknown(caldn)) note_unknown(4, "caldn");
        if ($isunknown(done))  note_unknown(5, "done");
        if ($isunknown(fault)) note_unknown(6, "fault");
    endtask

    task automatic note_unknown(input int index, input string output_name);
        if (!unknown_seen[index])
            $display("unknown %s %s %0.3f_ns", name, output_name, $realtime);
        unknown_seen[index] = 1'b1;
    endtask

    function automatic int unknown_outputs;
        int total = 0;
        foreach (unknown_seen[index])
            total += int'(unknown_seen[index]);
        return total;
    endfunction

    always @(ref_clk, code, trim, range, calup, caldn, done, fault)
        look();

    always @(calup, caldn)
        if (watching && calup === 1'b1 && caldn === 1'b1)
            both_high = 1'b1;

    always @(posedge ref_clk)
        if (watching && rst_n === 1'b1 && departed < 0
            && (trim !== 6'(TRIM_MIDDLE) || calup !== 1'b0 || caldn !== 1'b0))
            departed = window;

    //--------------------------------------------------------------------------
    // Reference sequence
    //--------------------------------------------------------------------------

    // The sequence rebuilt from the counts that the device read: the settings
    // of every count, their number, the first count of the trim search and
    // the final outputs. A count that was never taken reads 0.
    setting_t reference_setting [0:MAX_WINDOWS - 1];
    int       reference_windows;
    int       reference_trim_start;
    int       reference_code;
    int       reference_trim;
    bit       reference_range;
    bit       reference_fault;

    function automatic int taken(input int index);
        return (index < measured_windows && index < MAX_WINDOWS) ? window_count[index] : 0;
    endfunction

    function automatic int count_distance(input int value);
        return (3 * value >= 4000) ? 3 * value - 4000 : 4000 - 3 * value;
    endfunction

    function automatic int sum_distance(input int value);
        return (value >= DEVIATION_TARGET) ? value - DEVIATION_TARGET : DEVIATION_TARGET - value;
    endfunction

    task automatic reference_count(inout int index, input int value_code, input int value_trim, input bit up,
                                   input bit down, output int value);
        if (index < MAX_WINDOWS)
            reference_setting[index] = {reference_range, up, down, 6'(value_trim), 9'(value_code)};
        value = taken(index);
        if (value == 0)
            reference_fault = 1'b1;
        index++;
    endtask

    task automatic reference_sum(inout int index, input int value_code, input int value_trim, output int value);
        int first;
        int second;
        int third;
        int fourth;
        reference_count(index, value_code, value_trim, 1'b1, 1'b0, first);
        reference_count(index, value_code, value_trim, 1'b0, 1'b1, second);
        reference_count(index, value_code, value_trim, 1'b1, 1'b0, third);
        reference_count(index, value_code, value_trim, 1'b0, 1'b1, fourth);
        value = first - second + third - fourth;
    endtask

    task automatic build_reference;
        int index = 0;
        int value;
        int lower;
        int result = 0;
        int trial;
        int trim_result = 0;
        int sum_lower = 0;
        int sum_upper = 0;
        bit upper_known = 1'b0;
        bit kept = 1'b0;
        int final_trim;
        int final_sum;
        bit beyond_reach;

        reference_range = 1'b0;
        reference_fault = 1'b0;
        reference_count(index, RANGE_CODE, TRIM_MIDDLE, 1'b0, 1'b0, value);
        reference_range = (value < COUNT_TARGET);

        for (int position = 8; position >= 0; position--) begin
            trial = result | (1 << position);
            reference_count(index, trial, TRIM_MIDDLE, 1'b0, 1'b0, value);
            if (value <= COUNT_TARGET)
                result = trial;
        end
        if (result != 511) begin
            reference_count(index, result, TRIM_MIDDLE, 1'b0, 1'b0, lower);
            reference_count(index, result + 1, TRIM_MIDDLE, 1'b0, 1'b0, value);
            if (count_distance(value) < count_distance(lower))
                result++;
            else
                value = lower;
        end
        reference_trim_start = index;

        // value now holds the last count taken at the final code
        beyond_reach = (result == 511 && value <= COUNT_TARGET) || (result == 0 && value > COUNT_TARGET);

        for (int position = 5; position >= 0; position--) begin
            trial = trim_result | (1 << position);
            reference_sum(index, result, trial, value);
            kept = (value >= DEVIATION_TARGET);
            if (kept) begin
                trim_result = trial;
                sum_lower   = value;
            end else begin
                sum_upper = value;
            end
        end
        if (!kept) begin
            reference_sum(index, result, trim_result, sum_lower);
            upper_known = 1'b1;
        end else if (trim_result != 63) begin
            reference_sum(index, result, trim_result + 1, sum_upper);
            upper_known = 1'b1;
        end
        final_trim = trim_result;
        final_sum  = sum_lower;
        if (upper_known && sum_distance(sum_upper) < sum_distance(sum_lower)) begin
            final_trim = trim_result + 1;
            final_sum  = sum_upper;
        end

        reference_windows = index;
        reference_code    = result;
        if (trim_result == 0 && sum_lower <= 0)
            reference_fault = 1'b1;
        if (reference_fault) begin
            reference_trim = TRIM_MIDDLE;
        end else begin
            reference_trim  = final_trim;
            reference_fault = beyond_reach
                           || (final_trim == 0 && final_sum < DEVIATION_TARGET)
                           || (final_trim == 63 && final_sum > DEVIATION_TARGET);
        end
    endtask

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------

    int checks;
    int failures;

    task automatic check(input string item, input bit passed, input string detail);
        checks++;
        if (!passed)
            failures++;
        $display("check %s %s %s %s", name, item, passed ? "pass" : "fail", detail);
    endtask

    task automatic check_reset_values;
        check("reset_values", code === 9'd0 && trim === 6'(TRIM_MIDDLE) && range === 1'b0 && calup === 1'b0
              && caldn === 1'b0 && done === 1'b0 && fault === 1'b0,
              $sformatf("code=%0d trim=%0d range=%b calup=%b caldn=%b done=%b fault=%b", code, trim, range,
                        calup, caldn, done, fault));
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // A scripted count is exact. The model's PRE runs at its own phase, so
    // its count is the floor of fc / 3 MHz or one more.
    task automatic count_range(input int index, output int lowest, output int highest);
`ifdef LLANO_MODEL
        setting_t value = window_setting[index];
        real      carrier;
        if ($isunknown(value))
            carrier = 0.0;
        else if (value.calup)
            carrier = carrier_up[value.trim];
        else if (value.caldn)
            carrier = carrier_down[value.trim];
        else
            carrier = carrier_idle[value.range][value.code];
        lowest  = int'($floor(carrier / COUNT_HZ));
        highest = lowest + 1;
`else
        lowest  = window_target[index];
        highest = window_target[index];
`endif
        if (lowest > COUNT_FULL)
            lowest = COUNT_FULL;
        if (highest > COUNT_FULL)
            highest = COUNT_FULL;
    endtask

    task automatic check_windows;
        bit settings_right = !setting_moved;
        bit counts_right   = 1'b1;
        int lowest;
        int highest;
        int first_wrong = -1;
        string taken_setting;
        for (int k = 0; k < reference_windows && k < MAX_WINDOWS; k++)
            if (first_wrong < 0 && (k >= window || window_setting[k] !== reference_setting[k]))
                first_wrong = k;
        if (first_wrong >= 0) begin
            taken_setting = "none";
            if (first_wrong < window)
                taken_setting = describe(window_setting[first_wrong]);
            check($sformatf("setting_%0d", first_wrong), 1'b0,
                  {taken_setting, " expected ", describe(reference_setting[first_wrong])});
            settings_right = 1'b0;
        end
        check("windows", window == expect_windows && measured_windows == expect_windows
              && reference_windows == expect_windows,
              $sformatf("windows=%0d measured=%0d sequence=%0d expected=%0d", window, measured_windows,
                        reference_windows, expect_windows));
        check("settings", settings_right, setting_moved ? "moved within a count" : "as the sequence");
        for (int k = 0; k < measured_windows && k < MAX_WINDOWS; k++) begin
            count_range(k, lowest, highest);
            if (window_count[k] < lowest || window_count[k] > highest) begin
                counts_right = 1'b0;
                check($sformatf("count_%0d", k), 1'b0, $sformatf("%s expected=%0d..%0d counted=%0d",
                      describe(window_setting[k]), lowest, highest, window_count[k]));
            end
        end
        check("counts", counts_right, $sformatf("windows=%0d", measured_windows));
        check("rest_until_trim", departed < 0 || departed >= reference_trim_start,
              $sformatf("moved_in_window=%0d trim_start=%0d", departed, reference_trim_start));
        check("never_both", !both_high, "CALUP and CALDN");
    endtask

`ifdef LLANO_MODEL
    // The code must be the model's best at the range taken, or its neighbour
    // when that lies within one count (3 MHz) of the best. RANGE must agree
    // with the model's count at code 440, and TRIM must be the one whose
    // model sum lies nearest 350, or its neighbour. The outputs must also be
    // those that the logic's own counts give.
    task automatic check_model_results;
        int  best = 0;
        real best_error = 1.0e30;
        real code_error;
        int  range_count;
        int  best_trim = 0;
        real best_sum_error = 1.0e30;
        if ($isunknown(code) || $isunknown(range) || $isunknown(trim)) begin
            check("code", 1'b0, $sformatf("code=%b range=%b trim=%b", code, range, trim));
            return;
        end

        range_count = int'($floor(carrier_idle[0][RANGE_CODE] / COUNT_HZ));
        check("range", range === (range_count < COUNT_TARGET) || range === (range_count + 1 < COUNT_TARGET),
              $sformatf("range=%0d model_count=%0d..%0d", range, range_count, range_count + 1));

        for (int value = 0; value < 512; value++)
            if (magnitude(carrier_idle[range][value] - CENTRE_HZ) < best_error) begin
                best       = value;
                best_error = magnitude(carrier_idle[range][value] - CENTRE_HZ);
            end
        code_error = magnitude(carrier_idle[range][code] - CENTRE_HZ);
        check("code", code == best || ((code == best + 1 || code + 1 == best) && code_error <= best_error + COUNT_HZ),
              $sformatf("code=%0d best=%0d error_mhz=%0.3f best_error_mhz=%0.3f", code, best,
                        code_error / 1.0e6, best_error / 1.0e6));

        for (int value = 0; value < 64; value++)
            if (magnitude(model_sum(value) - DEVIATION_TARGET) < best_sum_error) begin
                best_trim      = value;
                best_sum_error = magnitude(model_sum(value) - DEVIATION_TARGET);
            end
        check("trim", int'(trim) == best_trim || int'(trim) == best_trim + 1 || int'(trim) + 1 == best_trim,
              $sformatf("trim=%0d best=%0d model_sum=%0.2f best_sum=%0.2f", trim,
                        best_trim, model_sum(trim), model_sum(best_trim)));

        check("own_counts", code == reference_code && trim == reference_trim && range == reference_range
              && fault == reference_fault,
              $sformatf("code=%0d trim=%0d range=%0d fault=%0d from_counts=%0d,%0d,%0d,%0d", code, trim, range,
                        fault, reference_code, reference_trim, reference_range, reference_fault));
        expect_fault = reference_fault;
    endtask
`endif

    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_BOUND) begin
            @(posedge ref_clk);
            cycles++;
        end
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------

    initial begin : run
        bit       known;
        int       cycles;
        setting_t final_setting;
        logic     final_done;
        logic     final_fault;
        int       windows_at_done;

        if (!$value$plusargs("case=%s", name))
            name = "none";
        configure(known);
        if (!known) begin
            check("case", 1'b0, "unknown case");
            $display("summary %s checks %0d failures %0d unknown_outputs 0", name, checks, failures);
            $finish(0);
        end
        pre_started = (pre_delay_ns == 0.0);
        departed    = -1;

        // reset from the unknown start
        #10.0;
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        look();
        check_reset_values();
        #99.999;
        rst_n = 1'b1;
`ifdef LLANO_MODEL
        ring_run = 1'b1;
`endif

        if (pre_delay_ns > 0.0) begin
            #(pre_delay_ns);
            pre_started = 1'b1;
        end

        // reset a third of the way into a window, then a whole calibration
        if (reset_window >= 0) begin
            wait (window == reset_window);
            @(posedge dut.gate);
            #(WINDOW_NS / 3.0);
            rst_n = 1'b0;
            #0.001;
            look();
            check_reset_values();
            departed      = -1;
            setting_moved = 1'b0;
            #199.999;
            rst_n = 1'b1;
        end

        wait_done(cycles);
        check("done", done === 1'b1, $sformatf("cycles=%0d bound=%0d", cycles, DONE_BOUND));
        build_reference();

        // outputs hold, and no further window opens
        final_setting   = applied;
        final_done      = done;
        final_fault     = fault;
        windows_at_done = window;
        repeat (HOLD_CYCLES) @(posedge ref_clk);
        check("hold", final_done === 1'b1 && applied === final_setting && done === 1'b1 && fault === final_fault
              && calup === 1'b0 && caldn === 1'b0 && window == windows_at_done && dut.gate === 1'b0,
              $sformatf("cycles=%0d %s", HOLD_CYCLES, describe(applied)));

`ifdef LLANO_MODEL
        if (done === 1'b1) begin
            sweep_trims();
            check_model_results();
            expect_code    = int'(code);
            expect_trim    = int'(trim);
            expect_range   = range;
            expect_windows = reference_windows;
        end else begin
            check("model", 1'b0, "no done, no sweep of the trims");
        end
`else
        check("code", code === 9'(expect_code), $sformatf("code=%0d expected=%0d", code, expect_code));
        check("trim", trim === 6'(expect_trim), $sformatf("trim=%0d expected=%0d", trim, expect_trim));
        check("range", range === expect_range, $sformatf("range=%b expected=%b", range, expect_range));
`endif
        check("fault", fault === expect_fault, $sformatf("fault=%b expected=%b", fault, expect_fault));
        check_windows();

        $display("summary %s checks %0d failures %0d unknown_outputs %0d", name, checks, failures,
                 unknown_outputs());
        $finish(0);
    end

endmodule
