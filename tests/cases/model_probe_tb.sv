//------------------------------------------------------------------------------
// model_probe_tb.sv  model carrier and PRE on a known law
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_probe_tb #(
    parameter PARAMETERS = "model.txt"
);

    real        vref;
    real        vsub;
    logic [8:0] code;
    logic [5:0] trim;
    logic       range;
    logic       calup;
    logic       caldn;
    logic       run;
    logic       pre;
    real        carrier_hz;
    real        phase_cycles;
    int         edges;
    real        first_edge;
    real        last_edge;

    llano_modulator_model #(.PARAMETERS(PARAMETERS)) model (
        .vref, .vsub, .code, .trim, .range, .calup, .caldn, .run, .pre, .carrier_hz, .phase_cycles
    );

    always @(posedge pre) begin
        if (edges == 0) first_edge = $realtime;
        last_edge = $realtime;
        edges++;
    end

    task automatic report(input string name);
        edges = 0;
        #2000;
        $display("%s_hz = %.6e", name, carrier_hz);
        $display("%s_pre_hz = %.6e", name, (edges - 1) / ((last_edge - first_edge) * 1e-9));
    endtask

    initial begin
        vref  = 0.40;
        vsub  = 0.40;
        code  = 9'd0;
        trim  = 6'd0;
        range = 1'b0;
        calup = 1'b0;
        caldn = 1'b0;
        run   = 1'b0;
        edges = 0;

        #500;
        $display("stopped_hz = %.6e", carrier_hz);
        run = 1'b1;
        report("code0");

        code = 9'd256;
        report("code256");

        vsub = 0.60;
        report("code256_high");

        trim = 6'd63;
        report("code256_high_trim63");

        // reference gate switched with VSUB back at VREF
        vsub = 0.40;
        trim = 6'd0;
        calup = 1'b1;
        report("code256_calup");
        caldn = 1'b1;
        report("code256_both");
        calup = 1'b0;
        report("code256_caldn");

        // gate currents of another TRIM, with VSUB off VREF
        trim = 6'd63;
        vsub = 0.50;
        report("code256_caldn_trim63_high");
        caldn = 1'b0;
        calup = 1'b1;
        report("code256_calup_trim63_high");
        calup = 1'b0;
        trim  = 6'd0;
        vsub  = 0.40;

        range = 1'b1;
        report("code256_range");
        $finish;
    end

endmodule
