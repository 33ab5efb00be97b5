// ---------------------------------------------------------------------------
// menta_loop.sv      real-number model of the MENTA sigma-delta loop
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module menta_loop #(
    parameter bit IDEAL = 1'b0
) (
    input  logic enable,        // held from time zero; tied low, the instance stays idle
    input  logic chop,          // state of the input chop: 0 straight, 1 inverted
    output logic strobe,
    output logic bit_out
);

    // -----------------------------------------------------------------------
    // Timing, degrees of the drive period
    // -----------------------------------------------------------------------
    localparam real PI          = 3.14159265358979324;
    localparam real PERIOD      = 1.0 / 85.0e3;
    localparam real PERIOD_NS   = PERIOD * 1.0e9;
    localparam real OMEGA       = 2.0 * PI / PERIOD;
    localparam real STROBE_RISE = 258.75;
    localparam real STROBE_FALL = 303.75;
    localparam real DECISION_NS = 100.0;
    localparam real SETTLE_NS   = 1.0;
    localparam real LO_FALL     = 315.0;
    localparam real LO_RISE     = 135.0 + 360.0;
    localparam real HI_FALL     = 382.5;
    localparam real HI_RISE     = 202.5 + 360.0;
    localparam real PHI2_END    = 247.5 + 360.0;
    localparam real WINDOW_END  = STROBE_RISE + 360.0;
    localparam real CENTRE      = STROBE_RISE + 180.0;
    localparam int  MAX_HARMONICS = 15;

    // -----------------------------------------------------------------------
    // Block parameters
    // -----------------------------------------------------------------------
    real gm_magnitude [1:MAX_HARMONICS];
    real gm_lag       [1:MAX_HARMONICS];
    real gm_dc;
    real capacitance;
    real leak_rate;             // 1 / (omega Rout C), per radian
    real swap_ratio;
    real refresh_ratio;
    real comparator_offset;
    real kick [0:1];
    real inject;
    real noise_sigma;
    real gm_offset;

    // -----------------------------------------------------------------------
    // EMF, one line per strobe window
    // -----------------------------------------------------------------------
    // Section 0 runs from the first window, section 1 from a toggle to the
    // inverted state and section 2 from a toggle back; each repeats its last
    // row.
    int  harmonics;
    int  rows;
    int  section_start [0:2];
    int  section_rows  [0:2];
    real coefficients [];

    // -----------------------------------------------------------------------
    // Loop state
    // -----------------------------------------------------------------------
    real    volts;              // differential integrator voltage
    real    strobe_volts;       // volts just ahead of the latest decision
    int     strobes;
    integer seed;
    real    current_real [1:MAX_HARMONICS];
    real    current_imag [1:MAX_HARMONICS];
    real    current_dc;
    real    current_slope;
    real    gain [0:1];
    real    offset [];
    logic   decision;           // comparator output q
    logic   window_chop;
    int     section;
    int     since;
    int     row;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    localparam int NAMES = 16;
    real listed [0:NAMES - 1];
    bit  found [0:NAMES - 1];

    function automatic int name_index(string name);
        string names [0:NAMES - 1];
        names = '{"gm1", "gm3", "gm5", "lag1", "lag3", "lag5", "rout", "cint", "cr", "cnode",
                  "comparator_offset", "kick_zero", "kick_one", "inject", "noise_density",
                  "gm_offset"};
        for (int i = 0; i < NAMES; i++)
            if (name == names[i]) return i;
        return -1;
    endfunction

    task automatic read_parameters();
        string path, line, name, extra;
        integer handle, count, number, index;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "menta_loop: no +model_params=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "menta_loop: cannot open %s", path);
        for (int i = 0; i < NAMES; i++) found[i] = 1'b0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2 || value != value)
                $fatal(1, "menta_loop: %s:%0d is not a 'name value' line", path, number);
            index = name_index(name);
            if (index < 0) $fatal(1, "menta_loop: %s:%0d names no parameter of the model (%s)", path, number, name);
            listed[index] = value;
            found[index] = 1'b1;
        end
        $fclose(handle);
        for (int i = 0; i < NAMES; i++)
            if (!found[i]) $fatal(1, "menta_loop: %s lacks parameter %0d of %0d", path, i + 1, NAMES);

        gm_magnitude[1]   = listed[0];
        gm_magnitude[3]   = listed[1];
        gm_magnitude[5]   = listed[2];
        gm_lag[1]         = listed[3] * PI / 180.0;
        gm_lag[3]         = listed[4] * PI / 180.0;
        gm_lag[5]         = listed[5] * PI / 180.0;
        capacitance       = listed[7];
        if (capacitance <= 0.0 || listed[6] <= 0.0 || gm_magnitude[1] <= 0.0 || listed[14] < 0.0)
            $fatal(1, "menta_loop: %s gives no positive Gm, Rout or C, or a negative noise density", path);
        leak_rate         = 1.0 / (OMEGA * listed[6] * capacitance);
        refresh_ratio     = listed[8] / capacitance;
        swap_ratio        = listed[9] / capacitance;
        comparator_offset = listed[10];
        kick[0]           = listed[11];
        kick[1]           = listed[12];
        inject            = listed[13];
        noise_sigma       = gm_magnitude[1] * $sqrt(listed[14] * PERIOD / 2.0) / capacitance;
        gm_offset         = listed[15];
    endtask

    // Gm at the even harmonics is taken between its neighbours, and above 5f
    // the magnitude of 5f is kept with the delay of 5f.
    task automatic fill_harmonics();
        for (int k = 2; k <= MAX_HARMONICS; k++) begin
            if (k == 2 || k == 4) begin
                gm_magnitude[k] = 0.5 * (gm_magnitude[k - 1] + gm_magnitude[k + 1]);
                gm_lag[k]       = 0.5 * (gm_lag[k - 1] + gm_lag[k + 1]);
            end else if (k > 5) begin
                gm_magnitude[k] = gm_magnitude[5];
                gm_lag[k]       = gm_lag[5] * k / 5.0;
            end
        end
    endtask

    task automatic ideal_parameters();
        for (int k = 1; k <= MAX_HARMONICS; k++) begin
            gm_magnitude[k] = 1.0;
            gm_lag[k]       = 0.0;
        end
        capacitance       = 1.0;
        leak_rate         = 0.0;
        swap_ratio        = 0.0;
        refresh_ratio     = 0.0;
        comparator_offset = 0.0;
        kick[0]           = 0.0;
        kick[1]           = 0.0;
        inject            = 0.0;
        noise_sigma       = 0.0;
        gm_offset         = 0.0;
    endtask

    // -----------------------------------------------------------------------
    // EMF file
    // -----------------------------------------------------------------------
    // First line: "emf WINDOWS HARMONICS". Then one line per strobe window:
    // dc, slope per period, and cos and sin coefficients of harmonics 1 to
    // HARMONICS in the drive phase. Sections "rise WINDOWS" and "fall
    // WINDOWS" may follow, both or neither, for the windows after a toggle.
    task automatic read_emf();
        string path, line, word, name;
        integer handle, count, number, count_rows, width;

        if (!$value$plusargs("model_emf=%s", path))
            $fatal(1, "menta_loop: no +model_emf=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "menta_loop: cannot open %s", path);
        number = 0;
        rows   = 0;
        for (int section = 0; section < 3; section++) begin
            section_start[section] = 0;
            section_rows[section]  = 0;
        end
        for (int section = 0; section < 3; section++) begin
            if (!$fgets(line, handle)) begin
                if (section == 0) $fatal(1, "menta_loop: %s is empty", path);
                if (section == 2) $fatal(1, "menta_loop: %s has a rise section and no fall section", path);
                break;
            end
            number++;
            if (section == 0) begin
                count = $sscanf(line, "%s %d %d", word, count_rows, harmonics);
                if (count != 3 || word != "emf" || count_rows < 1 || harmonics < 1 || harmonics > MAX_HARMONICS)
                    $fatal(1, "menta_loop: %s:1 is not 'emf WINDOWS HARMONICS' with 1 to %0d harmonics",
                           path, MAX_HARMONICS);
            end else begin
                name  = section == 1 ? "rise" : "fall";
                count = $sscanf(line, "%s %d", word, count_rows);
                if (count != 2 || word != name || count_rows < 1)
                    $fatal(1, "menta_loop: %s:%0d is not '%s WINDOWS'", path, number, name);
            end
            width = 2 + 2 * harmonics;
            section_start[section] = rows;
            section_rows[section]  = count_rows;
            coefficients = new[(rows + count_rows) * width](coefficients);
            for (int window = 0; window < count_rows; window++) begin
                if (!$fgets(line, handle))
                    $fatal(1, "menta_loop: %s ends after %0d of %0d windows", path, window, count_rows);
                number++;
                read_row(line, path, number, rows * width);
                rows++;
            end
        end
        if ($fgets(line, handle) && line != "\n" && line != "")
            $fatal(1, "menta_loop: %s:%0d follows the last section", path, number + 1);
        $fclose(handle);
    endtask

    task automatic read_row(string line, string path, int number, int base);
        string  word;
        integer count, offset, position;
        real    value;

        position = 0;
        for (int column = 0; column < 2 + 2 * harmonics; column++) begin
            // skip blanks, then read one field
            while (position < line.len() && (line[position] == " " || line[position] == "\t"))
                position++;
            offset = position;
            while (position < line.len() && line[position] != " " && line[position] != "\t"
                   && line[position] != "\n")
                position++;
            if (position == offset)
                $fatal(1, "menta_loop: %s:%0d has %0d fields, expected %0d",
                       path, number, column, 2 + 2 * harmonics);
            count = $sscanf(line.substr(offset, position - 1), "%f%s", value, word);
            if (count != 1 || value != value)
                $fatal(1, "menta_loop: %s:%0d field %0d is not a number", path, number, column + 1);
            coefficients[base + column] = value;
        end
        while (position < line.len() && (line[position] == " " || line[position] == "\t"))
            position++;
        if (position < line.len() && line[position] != "\n")
            $fatal(1, "menta_loop: %s:%0d has more than %0d fields", path, number, 2 + 2 * harmonics);
    endtask

    // -----------------------------------------------------------------------
    // Current through the capacitor, straight chopper
    // -----------------------------------------------------------------------
    // i(theta) = dc + slope (theta - centre) + sum Re(X_k exp(j k theta)),
    // X_k = Gm_k E_k, theta the drive phase in radians.
    task automatic load_window(int row);
        int  base;
        real emf_real, emf_imag, g_real, g_imag;

        base = row * (2 + 2 * harmonics);
        current_dc    = gm_dc * (coefficients[base] + gm_offset);
        current_slope = gm_dc * coefficients[base + 1] / (2.0 * PI);
        for (int k = 1; k <= MAX_HARMONICS; k++) begin
            if (k <= harmonics) begin
                emf_real = coefficients[base + 2 * k];
                emf_imag = -coefficients[base + 2 * k + 1];
            end else begin
                emf_real = 0.0;
                emf_imag = 0.0;
            end
            g_real = gm_magnitude[k] * $cos(gm_lag[k]);
            g_imag = -gm_magnitude[k] * $sin(gm_lag[k]);
            current_real[k] = g_real * emf_real - g_imag * emf_imag;
            current_imag[k] = g_real * emf_imag + g_imag * emf_real;
        end
    endtask

    // charge and its integral over theta, both per radian
    function automatic real charge_at(real theta);
        real sum;
        sum = current_dc * theta + 0.5 * current_slope * (theta - CENTRE * PI / 180.0) ** 2;
        for (int k = 1; k <= MAX_HARMONICS; k++)
            sum += (current_real[k] * $sin(k * theta) + current_imag[k] * $cos(k * theta)) / k;
        return sum;
    endfunction

    function automatic real charge_area(real theta);
        real sum;
        sum = 0.5 * current_dc * theta ** 2 + current_slope * (theta - CENTRE * PI / 180.0) ** 3 / 6.0;
        for (int k = 1; k <= MAX_HARMONICS; k++)
            sum -= (current_real[k] * $cos(k * theta) - current_imag[k] * $sin(k * theta)) / (k * k);
        return sum;
    endfunction

    // Integrator from one event to the next with the chopper sign fixed. The
    // leak acts on the voltage at the start of the segment plus the charge
    // gathered within it, which is exact to first order in T / tau.
    function automatic real segment(real start, real from_deg, real to_deg, real sign);
        real from, to, span, first, charge, area;
        from   = from_deg * PI / 180.0;
        to     = to_deg * PI / 180.0;
        span   = to - from;
        first  = charge_at(from);
        charge = sign * (charge_at(to) - first) / (OMEGA * capacitance);
        area   = start * span + sign * (charge_area(to) - charge_area(from) - first * span)
                 / (OMEGA * capacitance);
        return start + charge - leak_rate * area;
    endfunction

    function automatic real swapped(real value);
        return value * (1.0 - 0.5 * swap_ratio) / (1.0 + 0.5 * swap_ratio);
    endfunction

    // One strobe window with the reference chosen by the bit
    function automatic real window_step(real start, logic chosen);
        real value, fall, rise;
        fall  = chosen ? HI_FALL : LO_FALL;
        rise  = chosen ? HI_RISE : LO_RISE;
        value = segment(start, STROBE_RISE, fall, 1.0);
        value = swapped(value);
        value = segment(value, fall, rise, -1.0);
        value = swapped(value);
        value = segment(value, rise, PHI2_END, 1.0);
        value = value * (1.0 - 0.5 * refresh_ratio);
        value = segment(value, PHI2_END, WINDOW_END, 1.0);
        return value + inject / capacitance;
    endfunction

    function automatic real gaussian();
        real first, second;
        first  = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // Every step above is linear in the start voltage, so each window reduces
    // to gain times start plus offset, taken once per window and bit before
    // the run. That keeps the run within the CPU budget of the bench.
    task automatic prepare_windows();
        offset = new[2 * rows];
        for (int row = 0; row < rows; row++) begin
            load_window(row);
            for (int chosen = 0; chosen < 2; chosen++) begin
                offset[2 * row + chosen] = window_step(0.0, chosen[0]);
                gain[chosen] = window_step(1.0, chosen[0]) - offset[2 * row + chosen];
            end
        end
    endtask

    // Row of the window that starts at this strobe. A change of chop since
    // the last window starts section 1 or 2 over.
    function automatic int window_row();
        if (strobes == 1) begin
            section = 0;
            since   = 0;
        end else if (chop != window_chop) begin
            section = chop ? 1 : 2;
            since   = 0;
            if (section_rows[section] == 0)
                $fatal(1, "menta_loop: chop toggled at strobe %0d and the EMF file has no rise and fall sections",
                       strobes - 1);
        end
        window_chop = chop;
        since++;
        return section_start[section] + (since - 1 < section_rows[section] ? since - 1 : section_rows[section] - 1);
    endfunction

    // -----------------------------------------------------------------------
    // Periods
    // -----------------------------------------------------------------------
    // The decision is taken at the strobe, the window's step once chop has
    // settled after the falling edge, because a toggle there sets the
    // reference and the heater of the window that the strobe opened.
    initial begin
        strobe  = 1'b0;
        bit_out = 1'b0;
        volts        = 0.0;
        strobe_volts = 0.0;
        strobes      = 0;
        // An enable left unconnected reads z and runs the loop.
        #0;
        if (enable !== 1'b0) begin
            if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
            if (IDEAL) begin
                ideal_parameters();
            end else begin
                read_parameters();
                fill_harmonics();
            end
            gm_dc = gm_magnitude[1];
            read_emf();
            prepare_windows();

            #(PERIOD_NS * STROBE_RISE / 360.0);
            forever begin
                strobe       = 1'b1;
                strobe_volts = volts;
                #(DECISION_NS);
                decision = volts > comparator_offset;
                bit_out  = decision ^ chop;
                volts    = volts - kick[decision] / capacitance;
                strobes++;
                #(PERIOD_NS * (STROBE_FALL - STROBE_RISE) / 360.0 - DECISION_NS);
                strobe = 1'b0;
                #(SETTLE_NS);
                row      = window_row();
                bit_out  = decision ^ chop;
                volts = gain[bit_out] * volts + offset[2 * row + bit_out];
                if (noise_sigma > 0.0) volts = volts + noise_sigma * gaussian();
                #(PERIOD_NS * (360.0 - STROBE_FALL + STROBE_RISE) / 360.0 - SETTLE_NS);
            end
        end
    end

endmodule
