//------------------------------------------------------------------------------
// llano_modulator_model.sv  real-number model of the modulator
//------------------------------------------------------------------------------

`timescale 1ns / 1fs

module llano_modulator_model #(
    parameter PARAMETERS = "model.txt"
) (
    input  real        vref,
    input  real        vsub,
    input  logic [8:0] code,
    input  logic [5:0] trim,
    input  logic       range,
    input  logic       calup,
    input  logic       caldn,
    input  logic       run,
    output logic       pre,
    output real        carrier_hz,
    output real        phase_cycles
);

    // time step and baseband reference
    localparam real STEP_NS      = 1.0 / 2.048;
    localparam real REFERENCE_HZ = 4.0e9;
    localparam int  UNITS        = 256;
    localparam int  TRIMS        = 64;
    localparam int  MAX_POINTS   = 64;

    //--------------------------------------------------------------------------
    // Block parameters of one corner
    //--------------------------------------------------------------------------

    real md;                                    // UNIT diode, units
    real ru;                                    // VREF / IU, ohm
    real vlo;                                   // reference levels of the bias, V
    real vhi;
    real ring_current [2][MAX_POINTS];          // F tables at RANGE 0 and 1, A
    real ring_hz      [2][MAX_POINTS];
    int  ring_points  [2];
    real pole_code    [MAX_POINTS];             // modulation pole against code
    real pole_hz      [MAX_POINTS];
    int  pole_points;
    real im_offset    [MAX_POINTS];             // IM(v) at each TRIM, v = VSUB - VREF
    real im_amps      [TRIMS][MAX_POINTS];
    int  im_count     [TRIMS];
    int  im_points;
    real cal_up       [TRIMS];                  // IM under CALUP and CALDN, VSUB at VREF
    real cal_down     [TRIMS];
    int  cal_count    [TRIMS];
    real log_current  [2][MAX_POINTS];          // F tables in log-log
    real log_hz       [2][MAX_POINTS];
    real log_slope    [2][MAX_POINTS];

    initial begin : load
        int               file;
        int               status;
        int               line_number;
        int               index;
        int               point;
        int               last;
        reg [8*256 - 1:0] line;
        reg [8*8 - 1:0]   key;
        reg [8*64 - 1:0]  rest;
        real   first;
        real   second;
        real   third;

        md           = 0.0;
        ru           = 0.0;
        vlo          = 0.0;
        vhi          = 0.0;
        ring_points[0] = 0;
        ring_points[1] = 0;
        pole_points = 0;
        im_points   = 0;
        foreach (im_count[k]) im_count[k] = 0;
        foreach (cal_count[k]) cal_count[k] = 0;
        line_number = 0;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "model parameters %s are missing", PARAMETERS);

        while (!$feof(file)) begin
            line = 0;
            status = $fgets(line, file);
            line_number++;
            key = 0;
            if (status == 0 || $sscanf(line, "%s", key) != 1 || key == "#") continue;
            case (key)
                "md": begin
                    if ($sscanf(line, "%s %f", key, first) != 2) $fatal(1, "%s:%0d: bad md", PARAMETERS, line_number);
                    md = first;
                end
                "ru": begin
                    if ($sscanf(line, "%s %f", key, first) != 2) $fatal(1, "%s:%0d: bad ru", PARAMETERS, line_number);
                    ru = first;
                end
                "vlo": begin
                    if ($sscanf(line, "%s %f", key, first) != 2) $fatal(1, "%s:%0d: bad vlo", PARAMETERS, line_number);
                    vlo = first;
                end
                "vhi": begin
                    if ($sscanf(line, "%s %f", key, first) != 2) $fatal(1, "%s:%0d: bad vhi", PARAMETERS, line_number);
                    vhi = first;
                end
                "ring0", "ring1": begin
                    index = (key == "ring1");
                    if ($sscanf(line, "%s %f %f", key, first, second) != 3 || ring_points[index] == MAX_POINTS)
                        $fatal(1, "%s:%0d: bad ring point", PARAMETERS, line_number);
                    ring_current[index][ring_points[index]] = first;
                    ring_hz[index][ring_points[index]]      = second;
                    ring_points[index]++;
                end
                "pole": begin
                    if ($sscanf(line, "%s %f %f", key, first, second) != 3 || pole_points == MAX_POINTS)
                        $fatal(1, "%s:%0d: bad pole point", PARAMETERS, line_number);
                    pole_code[pole_points] = first;
                    pole_hz[pole_points]   = second;
                    pole_points++;
                end
                "im": begin
                    if ($sscanf(line, "%s %d %f %f", key, index, first, second) != 4 || index < 0 || index >= TRIMS)
                        $fatal(1, "%s:%0d: bad im point", PARAMETERS, line_number);
                    point = 0;
                    while (point < im_points && im_offset[point] != first) point++;
                    if (point == im_points) begin
                        if (index != 0 || im_points == MAX_POINTS)
                            $fatal(1, "%s:%0d: im offset %g not on the TRIM 0 grid", PARAMETERS, line_number, first);
                        im_offset[point] = first;
                        im_points++;
                    end
                    im_amps[index][point] = second;
                    im_count[index]++;
                end
                "cal": begin
                    if ($sscanf(line, "%s %d %f %f %s", key, index, first, second, rest) != 4 || index < 0 || index >= TRIMS)
                        $fatal(1, "%s:%0d: bad cal row", PARAMETERS, line_number);
                    cal_up[index]   = first;
                    cal_down[index] = second;
                    cal_count[index]++;
                end
                default: $fatal(1, "%s:%0d: unknown key '%s'", PARAMETERS, line_number, key);
            endcase
        end
        $fclose(file);

        if (md <= 0.0 || ru <= 0.0 || ring_points[0] < 4 || ring_points[1] < 4 || pole_points < 1
            || im_points < 4 || vlo <= 0.0 || vhi <= vlo)
            $fatal(1, "model parameters %s are incomplete", PARAMETERS);
        foreach (im_count[k])
            if (im_count[k] != im_points) $fatal(1, "model parameters %s hold %0d im points at TRIM %0d, not %0d",
                                                 PARAMETERS, im_count[k], k, im_points);
        foreach (cal_count[k])
            if (cal_count[k] != 1) $fatal(1, "model parameters %s hold %0d cal rows at TRIM %0d, not 1",
                                          PARAMETERS, cal_count[k], k);
        for (int curve = 0; curve < 2; curve++) begin
            last = ring_points[curve] - 1;
            for (int k = 1; k <= last; k++)
                if (ring_current[curve][k] <= ring_current[curve][k - 1] || ring_hz[curve][k] <= ring_hz[curve][k - 1])
                    $fatal(1, "ring table %0d of %s does not rise", curve, PARAMETERS);

            // slopes of F in log-log, the end slopes mirrored about the end secants
            for (int k = 0; k <= last; k++) begin
                log_current[curve][k] = $ln(ring_current[curve][k]);
                log_hz[curve][k]      = $ln(ring_hz[curve][k]);
            end
            for (int k = 1; k < last; k++)
                log_slope[curve][k] = (log_hz[curve][k + 1] - log_hz[curve][k - 1])
                                    / (log_current[curve][k + 1] - log_current[curve][k - 1]);
            log_slope[curve][0] = 2.0 * (log_hz[curve][1] - log_hz[curve][0])
                                / (log_current[curve][1] - log_current[curve][0]) - log_slope[curve][1];
            log_slope[curve][last] = 2.0 * (log_hz[curve][last] - log_hz[curve][last - 1])
                                   / (log_current[curve][last] - log_current[curve][last - 1])
                                   - log_slope[curve][last - 1];
        end
        for (int k = 1; k < im_points; k++)
            if (im_offset[k] <= im_offset[k - 1]) $fatal(1, "im offsets of %s do not rise", PARAMETERS);
    end

    //--------------------------------------------------------------------------
    // Ring frequency F(I) at a RANGE, cubic Hermite in log-log between table points
    //--------------------------------------------------------------------------

    function automatic real ring_frequency(input int curve, input real current);
        real x;
        real h;
        real t;
        int  k;
        int  last;
        if (current <= 0.0) return 0.0;
        x = $ln(current);
        last = ring_points[curve] - 1;

        // straight on beyond the table
        if (x <= log_current[curve][0])
            return $exp(log_hz[curve][0] + log_slope[curve][0] * (x - log_current[curve][0]));
        if (x >= log_current[curve][last])
            return $exp(log_hz[curve][last] + log_slope[curve][last] * (x - log_current[curve][last]));

        k = 0;
        while (x > log_current[curve][k + 1]) k++;
        h = log_current[curve][k + 1] - log_current[curve][k];
        t = (x - log_current[curve][k]) / h;
        return $exp((2*t*t*t - 3*t*t + 1) * log_hz[curve][k] + (t*t*t - 2*t*t + t) * h * log_slope[curve][k]
                  + (-2*t*t*t + 3*t*t) * log_hz[curve][k + 1] + (t*t*t - t*t) * h * log_slope[curve][k + 1]);
    endfunction

    //--------------------------------------------------------------------------
    // V-to-I output IM(v) at a TRIM, and the modulation pole at a code
    //--------------------------------------------------------------------------

    function automatic real modulation_current(input int setting, input real offset);
        int k;
        k = 0;
        while (k < im_points - 2 && offset > im_offset[k + 1]) k++;
        return im_amps[setting][k] + (im_amps[setting][k + 1] - im_amps[setting][k])
             * (offset - im_offset[k]) / (im_offset[k + 1] - im_offset[k]);
    endfunction

    function automatic real pole_at(input int value);
        int k;
        if (pole_points == 1 || value <= pole_code[0]) return pole_hz[0];
        k = 0;
        while (k < pole_points - 2 && value > pole_code[k + 1]) k++;
        if (value >= pole_code[pole_points - 1]) return pole_hz[pole_points - 1];
        return pole_hz[k] + (pole_hz[k + 1] - pole_hz[k]) * (value - pole_code[k]) / (pole_code[k + 1] - pole_code[k]);
    endfunction

    //--------------------------------------------------------------------------
    // Carrier fc = 3 F(N (IU + IM) / MD), F of the applied RANGE, IM through one pole
    //--------------------------------------------------------------------------

    real    im_filtered;
    real    ring_cycles;
    real    baseband;
    logic   pre_state;

    initial begin
        pre          = 1'b0;
        pre_state    = 1'b0;
        carrier_hz   = 0.0;
        phase_cycles = 0.0;
        im_filtered  = 0.0;
        ring_cycles  = 0.0;
        baseband     = 0.0;
    end

    always #(STEP_NS) begin : step
        real unit_current;
        real target;
        real n;
        real ring;
        real decay;
        real previous;
        real offset;
        int  setting;

        // unknown control bits stop the ring
        if ($isunknown(code) || $isunknown(trim) || $isunknown({range, calup, caldn}) || run !== 1'b1) begin
            ring = 0.0;
        end else begin
            setting = trim;
            n = UNITS + code;
            unit_current = vref / ru;
            offset = vsub - vref;

            // reference gate on VLO or VHI, plus the real input's share
            if (calup && !caldn)
                target = cal_up[setting] + modulation_current(setting, offset) - modulation_current(setting, 0.0);
            else if (caldn && !calup)
                target = cal_down[setting] + modulation_current(setting, offset) - modulation_current(setting, 0.0);
            else
                target = modulation_current(setting, offset);
            decay = $exp(-2.0 * 3.14159265358979 * pole_at(code) * STEP_NS * 1e-9);
            im_filtered = target + (im_filtered - target) * decay;
            ring = ring_frequency(range, n * (unit_current + im_filtered) / md);
        end

        // PRE toggles every 8 ring periods, placed within the step
        previous = ring_cycles;
        ring_cycles = ring_cycles + ring * STEP_NS * 1e-9;
        if ($floor(ring_cycles / 8.0) > $floor(previous / 8.0)) begin
            pre_state = ~pre_state;
            pre <= #((8.0 * $floor(ring_cycles / 8.0) - previous) / ring * 1e9) pre_state;
        end

        // baseband phase against 4.0 GHz, kept small to hold precision
        baseband = baseband + (3.0 * ring - REFERENCE_HZ) * STEP_NS * 1e-9;
        carrier_hz = 3.0 * ring;
        phase_cycles = baseband;
    end

endmodule
