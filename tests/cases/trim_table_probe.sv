//------------------------------------------------------------------------------
// trim_table_probe.sv  prints the thresholds of a generated include
//------------------------------------------------------------------------------

module trim_table_probe;

    `include "llano_trim_table.svh"

    initial begin
        for (int step = 0; step < TRIM_STEPS; step++)
            $display("%0d", TRIM_THRESHOLDS[16 * step +: 16]);
        $finish(0);
    end

endmodule
