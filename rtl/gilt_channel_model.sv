// =============================================================================
// gilt_channel_model.sv -- real-number model of one weighting channel
// =============================================================================

module gilt_channel_model #(parameter string PARAMETERS = "") (
    input  logic       rst_n,
    input  logic [2:0] rise_coarse, rise_tap, fall_coarse, fall_tap, trim,
    input  real        frequency_hz,          // baseband output frequency
    output real        width_ps, centre_ps,   // LO pulse at the switch gates
    output real        gain_re, gain_im       // out over source voltage
);

    localparam real PERIOD_PS = 5000.0;
    localparam real STEP_PS   = 625.0;
    localparam real PI        = 3.14159265358979323846;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    int  trim_code;
    real tap_rise_ps   [0:7];
    real tap_fall_ps   [0:7];
    real phase_rise_ps [0:7];
    real phase_fall_ps [0:7];
    real combiner_rise_ps, combiner_fall_ps;
    real combiner_rise_32_ps, combiner_fall_32_ps;
    real gain, gain_phase_deg, filter_pole_hz;
    logic loaded = 1'b0;

    // file reader state
    string path;
    int    file;
    string word [0:9];
    int    words;
    real   value [0:7];

    task automatic refuse(input string message);
        $error("gilt_channel_model: %s", message);
        $fatal(1);
    endtask

    // white-space separated words of one line, at most ten kept
    task automatic split(input string line);
        int  first;
        byte c;
        words = 0;
        first = -1;
        for (int i = 0; i <= line.len(); i++) begin
            // space and every control character separate words
            c = i < line.len() ? line[i] : " ";
            if (c >= 0 && c <= 32) begin
                if (first >= 0) begin
                    if (words < 10) word[words] = line.substr(first, i - 1);
                    words++;
                end
                first = -1;
            end else if (first < 0) begin
                first = i;
            end
        end
    endtask

    // next line that is neither blank nor a comment; words = 0 at the end
    task automatic next_line();
        string line;
        words = 0;
        while (words == 0) begin
            if ($fgets(line, file) == 0) return;
            split(line);
            if (words > 0 && word[0][0] == "#") words = 0;
        end
    endtask

    task automatic read_entry(input string name, input int count);
        string text, rest;
        next_line();
        if (words == 0)
            refuse($sformatf("%s ends before %s", path, name));
        if (word[0] != name)
            refuse($sformatf("%s has %s where %s is expected", path, word[0], name));
        if (words != count + 1)
            refuse($sformatf("%s: %s has %0d values, not %0d", path, name, words - 1, count));
        for (int i = 0; i < count; i++) begin
            text = word[i + 1];
            if ($sscanf(text, "%f%s", value[i], rest) != 1)
                refuse($sformatf("%s: %s value '%s' is not a number", path, name, text));
        end
    endtask

    initial begin
        string text, rest;
        path = PARAMETERS;
        if (path == "" && !$value$plusargs("parameters=%s", path))
            refuse("no parameter file (PARAMETERS or +parameters=)");
        file = $fopen(path, "r");
        if (file == 0) refuse($sformatf("parameter file %s cannot be read", path));

        read_entry("trim_code", 1);
        text = word[1];
        if ($sscanf(text, "%d%s", trim_code, rest) != 1 || trim_code < 0 || trim_code > 7)
            refuse($sformatf("%s: trim_code '%s' is not a code from 0 to 7", path, text));
        read_entry("tap_rise_ps", 8);
        for (int i = 0; i < 8; i++) tap_rise_ps[i] = value[i];
        read_entry("tap_fall_ps", 8);
        for (int i = 0; i < 8; i++) tap_fall_ps[i] = value[i];
        read_entry("phase_rise_ps", 8);
        for (int i = 0; i < 8; i++) phase_rise_ps[i] = value[i];
        read_entry("phase_fall_ps", 8);
        for (int i = 0; i < 8; i++) phase_fall_ps[i] = value[i];
        read_entry("combiner_rise_ps", 1);
        combiner_rise_ps = value[0];
        read_entry("combiner_fall_ps", 1);
        combiner_fall_ps = value[0];
        read_entry("combiner_rise_32_ps", 1);
        combiner_rise_32_ps = value[0];
        read_entry("combiner_fall_32_ps", 1);
        combiner_fall_32_ps = value[0];
        read_entry("gain", 1);
        gain = value[0];
        read_entry("gain_phase_deg", 1);
        gain_phase_deg = value[0];
        read_entry("filter_pole_hz", 1);
        filter_pole_hz = value[0];

        next_line();
        if (words != 0) refuse($sformatf("%s has %s after filter_pole_hz", path, word[0]));
        $fclose(file);
        if (!(gain > 0.0)) refuse($sformatf("%s: gain %g is not positive", path, gain));
        if (!(filter_pole_hz > 0.0)) refuse($sformatf("%s: filter_pole_hz %g is not positive", path, filter_pole_hz));
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Code changes
    // -------------------------------------------------------------------------
    // Tap and trim words may change only while rst_n is low, and every code
    // must be known once it is high. The words are held at their values of
    // the last time rst_n was low.

    logic [8:0] held;

    always @(rst_n, rise_tap, fall_tap, trim, rise_coarse, fall_coarse, loaded) begin
        if (rst_n !== 1'b1) begin
            held = {rise_tap, fall_tap, trim};
        end else if (loaded) begin
            if ({rise_tap, fall_tap, trim} !== held)
                refuse($sformatf("tap or trim word changed while rst_n is high (rise_tap %b, fall_tap %b, trim %b)",
                                 rise_tap, fall_tap, trim));
            if ((^{rise_coarse, rise_tap, fall_coarse, fall_tap}) === 1'bx)
                refuse($sformatf("code unknown while rst_n is high (rise %b %b, fall %b %b)",
                                 rise_coarse, rise_tap, fall_coarse, fall_tap));
            if ((^trim) === 1'bx || trim != 3'(trim_code))
                refuse($sformatf("trim %0d differs from trim_code %0d of %s", trim, trim_code, path));
        end
    end

    // -------------------------------------------------------------------------
    // Edges and weight
    // -------------------------------------------------------------------------
    // Phase c rises on clock edge c and falls on edge c + 4, both through the
    // line's delay for edges of that parity (even edges rise).

    function automatic real line_delay(input logic [2:0] coarse, tap);
        return coarse[0] ? tap_fall_ps[tap] : tap_rise_ps[tap];
    endfunction

    function automatic real divider_rise(input logic [2:0] coarse, tap);
        return STEP_PS * coarse + line_delay(coarse, tap) + phase_rise_ps[coarse];
    endfunction

    function automatic real divider_fall(input logic [2:0] coarse, tap);
        return STEP_PS * coarse + PERIOD_PS / 2 + line_delay(coarse, tap) + phase_fall_ps[coarse];
    endfunction

    function automatic real wrap(input real time_ps);
        return time_ps - PERIOD_PS * $floor(time_ps / PERIOD_PS);
    endfunction

    real pulse_start, pulse_end, magnitude, angle, ratio, weight_re, weight_im;
    logic same_phase;

    // The functions' reads of the parameter arrays are not in the event list;
    // the arrays are written only before loaded rises, which is.
    always @* begin
        // a reduction is x when any bit is x or z
        if (loaded && (^{rise_coarse, rise_tap, fall_coarse, fall_tap}) !== 1'bx) begin
            // w = 32: sa and sbn are one phase, so both NAND inputs switch together
            same_phase  = {fall_coarse, fall_tap} == {rise_coarse, rise_tap};
            pulse_start = divider_rise(rise_coarse, rise_tap)
                          + (same_phase ? combiner_rise_32_ps : combiner_rise_ps);
            pulse_end   = divider_fall(fall_coarse, fall_tap)
                          + (same_phase ? combiner_fall_32_ps : combiner_fall_ps);
            width_ps    = wrap(pulse_end - pulse_start);
            centre_ps   = wrap(pulse_start + width_ps / 2);

            magnitude = gain * $sin(PI * width_ps / PERIOD_PS);
            angle     = 2 * PI * centre_ps / PERIOD_PS + gain_phase_deg * PI / 180;
            weight_re = magnitude * $cos(angle);
            weight_im = magnitude * $sin(angle);

            // output pole, 1 / (1 + j ratio)
            ratio   = frequency_hz / filter_pole_hz;
            gain_re = (weight_re + ratio * weight_im) / (1 + ratio * ratio);
            gain_im = (weight_im - ratio * weight_re) / (1 + ratio * ratio);
        end else begin
            width_ps  = 0.0;
            centre_ps = 0.0;
            gain_re   = 0.0;
            gain_im   = 0.0;
        end
    end

endmodule
