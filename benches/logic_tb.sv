//------------------------------------------------------------------------------
// logic_tb.sv  self-checking testbench of llano_calibration
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module logic_tb;

    `include "llano_trim_table.svh"

    localparam real REF_HALF_NS   = 15.625;
    localparam real WINDOW_NS     = 16000.0;
    localparam int  COUNT_FULL    = 4095;
    localparam int  TRIM_MIDDLE   = 16;
    localparam int  DONE_BOUND    = 20000;
    localparam int  HOLD_CYCLES   = 200;
    localparam int  MAX_WINDOWS   = 64;
    localparam int  PAIR_START    = 11;
    localparam int  BASE_COUNT    = 1200;
    localparam real SETTLE_NS     = 300.0;
    localparam real PROBE_NS      = 100.0;
    localparam real COUNT_HZ      = 3.0e6;
    localparam real CENTRE_HZ     = 4.0e9;

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       pre_scripted = 1'b0;
    logic       pre;
    logic [8:0] code;
    logic [4:0] trim;
    logic       done;
    logic       fault;

    llano_calibration dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .pre     (pre),
        .code    (code),
        .trim    (trim),
        .done    (done),
        .fault   (fault)
    );

    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    //--------------------------------------------------------------------------
    // Real-number model
    //--------------------------------------------------------------------------

`ifdef LLANO_MODEL
    // The plant drives PRE from the calibration's own code. The probe, a
    // second copy, steps through every code at TRIM 16 for the carrier that
    // each count should see, and then stops to save run time. LLANO_MODEL
    // names the parameter file of the corner LLANO_CORNER.

    logic       ring_run = 1'b0;
    logic       probe_run = 1'b1;
    logic       pre_model;
    logic       pre_probe;
    logic [8:0] probe_code = '0;
    real        plant_carrier;
    real        plant_phase;
    real        probe_carrier;
    real        probe_phase;
    real        carrier_of [0:511];

    llano_modulator_model #(.PARAMETERS(`LLANO_MODEL)) plant (
        .vref         (0.40),
        .vsub         (0.40),
        .code         (code),
        .trim         (trim),
        .run          (ring_run),
        .pre          (pre_model),
        .carrier_hz   (plant_carrier),
        .phase_cycles (plant_phase)
    );

    llano_modulator_model #(.PARAMETERS(`LLANO_MODEL)) probe (
        .vref         (0.40),
        .vsub         (0.40),
        .code         (probe_code),
        .trim         (5'(TRIM_MIDDLE)),
        .run          (probe_run),
        .pre          (pre_probe),
        .carrier_hz   (probe_carrier),
        .phase_cycles (probe_phase)
    );

    initial begin : sweep
        for (int value = 0; value < 512; value++) begin
            probe_code = 9'(value);
            #(PROBE_NS);
            carrier_of[value] = probe_carrier;
        end
        probe_run = 1'b0;
    end

    assign pre = pre_model;
`else
    assign pre = pre_scripted;
`endif

    //--------------------------------------------------------------------------
    // Case settings
    //--------------------------------------------------------------------------

    string name;
    int    law_offset;
    int    law_rise;
    int    law_scale;
    int    override [0:MAX_WINDOWS - 1];
    real   pre_delay_ns;
    int    pre_dies_window;
    bit    reset_midway;
    int    expect_code;
    int    expect_windows;
    int    expect_difference;
    bit    expect_fault;

    function automatic int threshold(input int step);
        return int'(TRIM_THRESHOLDS[16 * step +: 16]);
    endfunction

    function automatic int trim_of(input int sum);
        int result = 0;
        for (int step = 0; step < TRIM_STEPS; step++)
            if (sum >= threshold(step))
                result++;
        return result;
    endfunction

    // Eight pairs of counts whose differences add up to sum, spread by 4
    // counts a pair, rising or falling over the sequence.
    task automatic script_pairs(input int sum, input bit falling);
        int quotient  = sum / 8;
        int remainder = sum - 8 * quotient;
        for (int k = 0; k < 8; k++) begin
            int step = quotient - 14 + 4 * k + ((k == 7) ? remainder : 0);
            int slot = falling ? 7 - k : k;
            override[PAIR_START + 2 * slot]     = BASE_COUNT + step;
            override[PAIR_START + 2 * slot + 1] = BASE_COUNT;
        end
        expect_difference = sum;
    endtask

    // Every case starts from the law count = 883 + 3 code / 2, which the
    // search ends at code 300 (1333 counts, 301 gives 1334). Its pairs count
    // at 296 (1327) and 227 (1223), so D = 8 x 104 = 832.
    task automatic configure(output bit known);
        known             = 1'b1;
        law_offset        = 883;
        law_rise          = 3;
        law_scale         = 2;
        pre_delay_ns      = 0.0;
        pre_dies_window   = -1;
        reset_midway      = 1'b0;
        expect_code       = 300;
        expect_windows    = 27;
        expect_difference = 832;
        expect_fault      = 1'b0;
        for (int index = 0; index < MAX_WINDOWS; index++)
            override[index] = -1;

`ifdef LLANO_MODEL
        // only the corner that LLANO_CORNER names, with no scripted PRE
        law_offset = 0;
        law_rise   = 0;
        known      = (name == {"corner_", `LLANO_CORNER});
`else
        if (name == "law") begin
        end else if (name == "pre_late") begin
            pre_delay_ns = 2000.0;

        // nearer of CODE and CODE + 1, counted at windows 9 and 10
        end else if (name == "nearer_1330_1337") begin
            override[9]  = 1330;
            override[10] = 1337;
        end else if (name == "nearer_1337_1330") begin
            override[9]  = 1337;
            override[10] = 1330;
            expect_code  = 301;
        end else if (name == "nearer_1327_1335") begin
            override[9]  = 1327;
            override[10] = 1335;
            expect_code  = 301;
        end else if (name == "nearer_1335_1327") begin
            override[9]  = 1335;
            override[10] = 1327;

        // The first trial (code 256) counts 5000, which must saturate and
        // drop bit 8. The law then ends the search at 255 (1265 counts) and
        // the nearer step at 256 (1267). A wrapped 904 would keep bit 8 and
        // end at 300.
        end else if (name == "saturation") begin
            override[0]       = 5000;
            expect_code       = 256;
            expect_difference = 8 * (1267 - 1171);

        // PRE never runs: every count is 0, every bit is kept
        end else if (name == "pre_stopped") begin
            law_offset     = 0;
            law_rise       = 0;
            expect_code    = 511;
            expect_windows = 25;
            expect_fault   = 1'b1;

        // PRE stops in the second pair window and never acknowledges its stop
        end else if (name == "pre_dies") begin
            pre_dies_window = PAIR_START + 1;
            expect_fault    = 1'b1;

        end else if (name == "reset_midway") begin
            reset_midway = 1'b1;

        // code ends: 700 + code never passes 1333, 1400 + code always does
        end else if (name == "code_511") begin
            law_offset        = 700;
            law_rise          = 1;
            law_scale         = 1;
            expect_code       = 511;
            expect_windows    = 25;
            expect_difference = 8 * 95;
        end else if (name == "code_0") begin
            law_offset     = 1400;
            law_rise       = 1;
            law_scale      = 1;
            expect_code    = 0;
            expect_windows = PAIR_START;
            expect_fault   = 1'b1;

        // CODEB of code 33 is 32 - 36 = -4; of code 40 it is 40 - 37 = 3
        end else if (name == "code_b_negative") begin
            law_offset     = 1300;
            law_rise       = 1;
            law_scale      = 1;
            expect_code    = 33;
            expect_windows = PAIR_START;
            expect_fault   = 1'b1;
        end else if (name == "code_b_lowest") begin
            law_offset        = 1293;
            law_rise          = 1;
            law_scale         = 1;
            expect_code       = 40;
            expect_difference = 8 * 37;

        // an eighth of a count either side of the threshold of TRIM 21
        end else if (name == "trim_under_rising") begin
            script_pairs(threshold(20) - 1, 1'b0);
        end else if (name == "trim_under_falling") begin
            script_pairs(threshold(20) - 1, 1'b1);
        end else if (name == "trim_at_rising") begin
            script_pairs(threshold(20), 1'b0);
        end else if (name == "trim_at_falling") begin
            script_pairs(threshold(20), 1'b1);
        end else if (name == "trim_lowest") begin
            script_pairs(threshold(0) - 1, 1'b0);
        end else if (name == "trim_highest") begin
            script_pairs(threshold(TRIM_STEPS - 1), 1'b1);

        // a difference of 0, and one below 0, are flagged
        end else if (name == "pairs_flat") begin
            script_pairs(0, 1'b0);
            for (int k = 0; k < 16; k++)
                override[PAIR_START + k] = BASE_COUNT;
            expect_fault = 1'b1;
        end else if (name == "pairs_reversed") begin
            for (int k = 0; k < 16; k++)
                override[PAIR_START + k] = BASE_COUNT - ((k + 1) % 2);
            expect_fault = 1'b1;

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
    // PRE edges whatever its phase. The period follows the code and the
    // window number, and every change starts a new edge grid at a phase of
    // its own. The window number comes from the gate of the device, which
    // the testbench watches. A new code reaches PRE only after SETTLE_NS, as
    // the DAC and ring would settle, so a window opened too early miscounts.
    logic [8:0] code_settled;
    int  window;
    int  target;
    bit  pre_started;
    bit  pre_dead;
    real half_period;
    real phase_fraction = 0.0;

    function automatic int scripted_count(input int index, input logic [8:0] value);
        if (!pre_started || pre_dead || $isunknown(value))
            return 0;
        if (index < MAX_WINDOWS && override[index] >= 0)
            return override[index];
        return law_offset + (law_rise * int'(value)) / law_scale;
    endfunction

    always @(code)
        code_settled <= #(SETTLE_NS) code;

    always @(code_settled, window, pre_started, pre_dead) begin
        target      = scripted_count(window, code_settled);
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

    int window_code   [0:MAX_WINDOWS - 1];
    int window_target [0:MAX_WINDOWS - 1];
    int window_count  [0:MAX_WINDOWS - 1];
    int measured_windows;

    always @(negedge dut.gate or negedge rst_n)
        window = !rst_n ? 0 : window + 1;

    always @(posedge dut.gate)
        if (window < MAX_WINDOWS) begin
            window_code[window]   = code;
            window_target[window] = target;
        end

    always @(posedge ref_clk)
        if (!rst_n) begin
            measured_windows = 0;
        end else if (dut.measured) begin
            if (measured_windows < MAX_WINDOWS)
                window_count[measured_windows] = dut.count;
            measured_windows++;
        end

    // PRE stops half way through its window
    always @(posedge dut.gate)
        if (window == pre_dies_window) begin
            #(WINDOW_NS / 2.0);
            pre_dead = 1'b1;
            window_target[pre_dies_window] = 0;
        end

    //--------------------------------------------------------------------------
    // Unknown outputs and TRIM before done
    //--------------------------------------------------------------------------

    bit watching;
    bit unknown_seen [0:3];
    bit trim_moved;

    task automatic look;
        if (!watching)
            return;
        if ($isunknown(code))  note_unknown(0, "code");
        if ($isunknown(trim))  note_unknown(1, "trim");
        if ($isunknown(done))  note_unknown(2, "done");
        if ($isunknown(fault)) note_unknown(3, "fault");
    endtask

    task automatic note_unknown(input int index, input string output_name);
        if (!unknown_seen[index])
            $display("unknown %s %s %0.3f_ns", name, output_name, $realtime);
        unknown_seen[index] = 1'b1;
    endtask

    always @(ref_clk, code, trim, done, fault)
        look();

    always @(posedge ref_clk)
        if (watching && done !== 1'b1 && trim !== 5'(TRIM_MIDDLE))
            trim_moved = 1'b1;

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
        check("reset_values", code === 9'd0 && trim === 5'(TRIM_MIDDLE) && done === 1'b0 && fault === 1'b0,
              $sformatf("code=%0d trim=%0d done=%b fault=%b", code, trim, done, fault));
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // A scripted count is exact. The model's PRE runs at its own phase, so
    // its count is the floor of fc / 3 MHz or one more.
    task automatic count_range(input int index, output int lowest, output int highest);
`ifdef LLANO_MODEL
        lowest  = int'($floor(carrier_of[window_code[index]] / COUNT_HZ));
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

`ifdef LLANO_MODEL
    // The code must be the model's best, or its neighbour when that lies
    // within one count (3 MHz) of the best. TRIM must follow the D of the
    // logic's own pair counts, and that D must lie within 16 (two counts a
    // pair) of eight times the model's difference.
    task automatic check_model_results;
        int  best = 0;
        real best_error = 1.0e30;
        real code_error;
        int  code_a;
        int  code_b;
        int  difference = 0;
        real ideal;
        for (int value = 0; value < 512; value++)
            if (magnitude(carrier_of[value] - CENTRE_HZ) < best_error) begin
                best       = value;
                best_error = magnitude(carrier_of[value] - CENTRE_HZ);
            end
        if ($isunknown(code)) begin
            check("code", 1'b0, $sformatf("code=%b best=%0d", code, best));
            check("trim", 1'b0, "no code");
            return;
        end
        code_error = magnitude(carrier_of[code] - CENTRE_HZ);
        check("code", code == best || ((code == best + 1 || code + 1 == best) && code_error <= best_error + COUNT_HZ),
              $sformatf("code=%0d best=%0d error_mhz=%0.3f best_error_mhz=%0.3f", code, best,
                        code_error / 1.0e6, best_error / 1.0e6));
        expect_code = code;

        code_a = code & ~7;
        code_b = code_a - (256 + code_a) / 8;
        for (int k = 0; k < 16; k++)
            if (measured_windows >= 16)
                difference += (k % 2 ? -1 : 1) * window_count[measured_windows - 16 + k];
        ideal = 8.0 * (carrier_of[code_a] - carrier_of[code_b]) / COUNT_HZ;
        expect_difference = difference;
        check("trim", trim === 5'(trim_of(difference)) && magnitude(difference - ideal) < 16.0,
              $sformatf("trim=%0d expected=%0d difference=%0d model_difference=%0.2f", trim, trim_of(difference),
                        difference, ideal));
    endtask
`endif

    task automatic check_windows;
        int code_a = expect_code & ~7;
        int code_b = code_a - (256 + code_a) / 8;
        bit sequence_right = (window == expect_windows) && (measured_windows == expect_windows);
        bit counts_right = 1'b1;
        int lowest;
        int highest;
        if (expect_windows > PAIR_START && sequence_right)
            for (int k = 0; k < 16; k++)
                if (window_code[expect_windows - 16 + k] != ((k % 2) ? code_b : code_a))
                    sequence_right = 1'b0;
        check("windows", sequence_right,
              $sformatf("windows=%0d measured=%0d expected=%0d code_a=%0d code_b=%0d",
                        window, measured_windows, expect_windows, code_a, code_b));
        for (int k = 0; k < measured_windows && k < MAX_WINDOWS; k++) begin
            count_range(k, lowest, highest);
            if (window_count[k] < lowest || window_count[k] > highest) begin
                counts_right = 1'b0;
                $display("check %s count_%0d fail code=%0d expected=%0d..%0d counted=%0d", name, k,
                         window_code[k], lowest, highest, window_count[k]);
                checks++;
                failures++;
            end
        end
        check("counts", counts_right, $sformatf("windows=%0d", measured_windows));
    endtask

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
        bit known;
        int cycles;
        int expect_trim;
        logic [8:0] final_code;
        logic [4:0] final_trim;
        logic       final_fault;
        int         windows_at_done;

        if (!$value$plusargs("case=%s", name))
            name = "none";
        configure(known);
        if (!known) begin
            check("case", 1'b0, "unknown case");
            $display("summary %s checks %0d failures %0d unknown_outputs 0", name, checks, failures);
            $finish(0);
        end
        expect_trim = expect_fault ? TRIM_MIDDLE : trim_of(expect_difference);
        pre_started = (pre_delay_ns == 0.0);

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

        // reset in the sixth window, then a full run
        if (reset_midway) begin
            wait (window == 5);
            @(posedge dut.gate);
            #(WINDOW_NS / 3.0);
            rst_n = 1'b0;
            #0.001;
            look();
            check_reset_values();
            #199.999;
            rst_n = 1'b1;
        end

        wait_done(cycles);
        check("done", done === 1'b1, $sformatf("cycles=%0d bound=%0d", cycles, DONE_BOUND));
`ifdef LLANO_MODEL
        check_model_results();
`else
        check("code", code === 9'(expect_code), $sformatf("code=%0d expected=%0d", code, expect_code));
        check("trim", trim === 5'(expect_trim),
              $sformatf("trim=%0d expected=%0d difference=%0d", trim, expect_trim, expect_difference));
`endif
        check("fault", fault === expect_fault, $sformatf("fault=%b expected=%b", fault, expect_fault));
        check("trim_middle", !trim_moved, "TRIM 16 until done");
        check_windows();

        // outputs hold, and no further window opens
        final_code      = code;
        final_trim      = trim;
        final_fault     = fault;
        windows_at_done = window;
        repeat (HOLD_CYCLES) @(posedge ref_clk);
        check("hold", done === 1'b1 && code === final_code && trim === final_trim && fault === final_fault
              && window == windows_at_done && dut.gate === 1'b0, $sformatf("cycles=%0d", HOLD_CYCLES));

        $display("summary %s checks %0d failures %0d unknown_outputs %0d", name, checks, failures,
                 int'(unknown_seen[0]) + int'(unknown_seen[1]) + int'(unknown_seen[2]) + int'(unknown_seen[3]));
        $finish(0);
    end

endmodule
