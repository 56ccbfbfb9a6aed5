//------------------------------------------------------------------------------
// model_tb.sv  calibration, static levels and spectrum of the model
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_tb #(
    parameter PARAMETERS = "model.txt",
    parameter PHASES     = "phases.txt"
);

    localparam real REF_HALF_NS   = 15.625;
    localparam real STEP_NS       = 1.0 / 2.048;
    localparam real VREF          = 0.40;
    localparam real FULL_SCALE    = 0.40;
    localparam int  START_NS      = 1000;
    localparam int  DONE_CYCLES   = 40000;
    localparam int  LEVEL_STEPS   = 512;
    localparam int  PERIOD_STEPS  = 2048;
    localparam int  SETTLE_PERIODS = 2;
    localparam int  SAMPLES       = 16384;

    real        vref;
    real        vsub;
    logic       ref_clk;
    logic       rst_n;
    logic       run;
    logic       pre;
    logic [8:0] code;
    logic [5:0] trim;
    logic       range;
    logic       calup;
    logic       caldn;
    logic       done;
    logic       fault;
    real        carrier_hz;
    real        phase_cycles;
    logic       gate_run;
    logic       gate_up;
    logic       gate_down;
    logic       gate_pre;
    real        gate_hz;
    real        gate_phase;

    llano_modulator_model #(.PARAMETERS(PARAMETERS)) model (
        .vref, .vsub, .code, .trim, .range, .calup, .caldn, .run, .pre, .carrier_hz, .phase_cycles
    );

    // A second model reads the deviation through the reference gate, because
    // the logic drives the first one's CALUP and CALDN.
    llano_modulator_model #(.PARAMETERS(PARAMETERS)) gate (
        .vref, .vsub, .code, .trim, .range, .calup(gate_up), .caldn(gate_down), .run(gate_run),
        .pre(gate_pre), .carrier_hz(gate_hz), .phase_cycles(gate_phase)
    );

    llano_calibration calibration (
        .ref_clk, .rst_n, .pre, .code, .trim, .range, .calup, .caldn, .done, .fault
    );

    initial ref_clk = 1'b0;
    always #(REF_HALF_NS) ref_clk = ~ref_clk;

    // one model step, sampled half a step after the model moves
    task automatic next_step;
        #(STEP_NS);
    endtask

    initial begin : stimulus
        int  cycles;
        int  file;
        real origin;
        real offset;
        real up_hz;

        vref      = VREF;
        vsub      = VREF;
        rst_n     = 1'b0;
        run       = 1'b0;
        gate_run  = 1'b0;
        gate_up   = 1'b0;
        gate_down = 1'b0;

        // reset, then the ring starts as bias and ring would
        #100 rst_n = 1'b1;
        #(START_NS - 100) run = 1'b1;

        // calibration at zero subcarrier
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (done !== 1'b1) $fatal(1, "calibration gave no done in %0d REF cycles", DONE_CYCLES);
        $display("code = %0d", code);
        $display("trim = %0d", trim);
        $display("range = %0d", range);
        $display("fault = %0d", fault);
        $display("calibration_us = %.3f", $realtime / 1000.0);

        // align to the model's steps
        #(STEP_NS * ($floor($realtime / STEP_NS) + 1.5) - $realtime);
        repeat (LEVEL_STEPS) next_step();
        $display("centre_hz = %.6e", carrier_hz);

        // deviation through the reference gate at the calibrated settings
        gate_run = 1'b1;
        gate_up  = 1'b1;
        repeat (LEVEL_STEPS) next_step();
        up_hz = gate_hz;
        gate_up   = 1'b0;
        gate_down = 1'b1;
        repeat (LEVEL_STEPS) next_step();
        $display("cal_deviation_hz = %.6e", up_hz - gate_hz);
        gate_run  = 1'b0;
        gate_down = 1'b0;

        // nine static levels, VSUB - VREF from -200 mV to +200 mV
        for (int level = 0; level < 9; level++) begin
            vsub = VREF + FULL_SCALE * (level - 4) / 8.0;
            repeat (LEVEL_STEPS) next_step();
            $display("level%0d_hz = %.6e", level, carrier_hz);
        end

        // 1 MHz full-scale triangle, two periods to settle, then the record
        file = $fopen(PHASES, "w");
        if (file == 0) $fatal(1, "cannot write %s", PHASES);
        $fdisplay(file, "# baseband phase in cycles against 4.0 GHz, %0d samples at 2.048 GS/s", SAMPLES);
        for (int step = 0; step < (SETTLE_PERIODS * PERIOD_STEPS + SAMPLES); step++) begin
            offset = (step % PERIOD_STEPS) / real'(PERIOD_STEPS);
            offset = (offset < 0.5) ? (4.0 * offset - 1.0) : (3.0 - 4.0 * offset);
            vsub = VREF + 0.5 * FULL_SCALE * offset;
            next_step();
            if (step == SETTLE_PERIODS * PERIOD_STEPS) origin = phase_cycles;
            if (step >= SETTLE_PERIODS * PERIOD_STEPS) $fdisplay(file, "%.9f", phase_cycles - origin);
        end
        $fclose(file);
        $display("samples = %0d", SAMPLES);
        $finish;
    end

endmodule
