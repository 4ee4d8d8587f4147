// ----------------------------------------------------------------------
// rostank_model.sv  real-number model of the VCO frequency
// ----------------------------------------------------------------------

module rostank_model (
    input  logic [3:0] code,
    input  real        vtune,
    input  real        vdd,
    input  real        temp,
    output real        frequency
);

    localparam real PI = 3.14159265358979323846;

    // swing and varactor terms are referred to the middle of the tuning range
    localparam real TUNE_MIDDLE = 0.7;

    // ------------------------------------------------------------------
    // Coefficients, SI units
    // ------------------------------------------------------------------

    real tank_inductance;
    real fixed_capacitance;
    real bit_capacitance [4];
    real varactor_span;
    real varactor_center;
    real varactor_width_per_swing;
    real varactor_span_per_swing;
    real varactor_center_per_swing;
    real tank_swing;
    real bit_swing_ratio [4];
    real tune_swing_slope;
    real supply_nominal;
    real supply_coefficient;
    real temperature_nominal;
    real fixed_capacitance_per_kelvin;
    real bank_capacitance_per_kelvin;
    real varactor_span_per_kelvin;
    real varactor_center_per_kelvin;
    real swing_per_kelvin;

    // bumped by every load, so that the output follows a new table
    int generation = 0;

    // ------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------

    // each bit that is on loads the tank and scales its swing by a ratio
    function automatic real swing_of(input logic [3:0] setting, input real tuning,
                                     input real warming);
        swing_of = tank_swing * $exp(tune_swing_slope * (tuning - TUNE_MIDDLE)
                                     + swing_per_kelvin * warming);
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (setting[bit_index])
                swing_of *= bit_swing_ratio[bit_index];
    endfunction

    // The varactor's step is averaged over the swing on its gate, so its
    // width follows the tank swing. Its span and centre move slightly with
    // the swing as well.
    function automatic real varactor_of(input real tuning, input real swing, input real warming);
        real width, span, center;
        width  = varactor_width_per_swing * swing;
        span   = varactor_span * (1.0 + varactor_span_per_swing * (swing - tank_swing))
                               * (1.0 + varactor_span_per_kelvin * warming);
        center = varactor_center + varactor_center_per_swing * (swing - tank_swing)
                                 + varactor_center_per_kelvin * warming;
        varactor_of = 0.5 * span * (1.0 - $tanh((tuning - center) / width));
    endfunction

    // temperature moves the capacitances, not the frequency
    function automatic real capacitance_of(input logic [3:0] setting, input real tuning,
                                           input real warming);
        real bank;
        bank = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (setting[bit_index])
                bank += bit_capacitance[bit_index];
        capacitance_of = fixed_capacitance + fixed_capacitance_per_kelvin * warming
                       + bank * (1.0 + bank_capacitance_per_kelvin * warming)
                       + varactor_of(tuning, swing_of(setting, tuning, warming), warming);
    endfunction

    function automatic real frequency_of(input logic [3:0] setting, input real tuning,
                                         input real supply, input real temperature,
                                         input int loaded);
        real warming, tank;
        warming = temperature - temperature_nominal;
        tank = 1.0 / (2.0 * PI * $sqrt(tank_inductance * capacitance_of(setting, tuning, warming)));
        frequency_of = tank * (1.0 + supply_coefficient * (supply - supply_nominal));
    endfunction

    assign frequency = frequency_of(code, vtune, vdd, temp, generation);

    // ------------------------------------------------------------------
    // Coefficient table
    // ------------------------------------------------------------------

    localparam int NAMES = 25;

    function automatic string name_of(input int index);
        case (index)
            0:  name_of = "tank_inductance";
            1:  name_of = "fixed_capacitance";
            2:  name_of = "bit0_capacitance";
            3:  name_of = "bit1_capacitance";
            4:  name_of = "bit2_capacitance";
            5:  name_of = "bit3_capacitance";
            6:  name_of = "varactor_span";
            7:  name_of = "varactor_center";
            8:  name_of = "varactor_width_per_swing";
            9:  name_of = "varactor_span_per_swing";
            10: name_of = "varactor_center_per_swing";
            11: name_of = "tank_swing";
            12: name_of = "bit0_swing_ratio";
            13: name_of = "bit1_swing_ratio";
            14: name_of = "bit2_swing_ratio";
            15: name_of = "bit3_swing_ratio";
            16: name_of = "tune_swing_slope";
            17: name_of = "supply_nominal";
            18: name_of = "supply_coefficient";
            19: name_of = "temperature_nominal";
            20: name_of = "fixed_capacitance_per_kelvin";
            21: name_of = "bank_capacitance_per_kelvin";
            22: name_of = "varactor_span_per_kelvin";
            23: name_of = "varactor_center_per_kelvin";
            24: name_of = "swing_per_kelvin";
            default: name_of = "";
        endcase
    endfunction

    task automatic set_value(input int index, input real value);
        case (index)
            0:  tank_inductance              = value;
            1:  fixed_capacitance            = value;
            2:  bit_capacitance[0]           = value;
            3:  bit_capacitance[1]           = value;
            4:  bit_capacitance[2]           = value;
            5:  bit_capacitance[3]           = value;
            6:  varactor_span                = value;
            7:  varactor_center              = value;
            8:  varactor_width_per_swing     = value;
            9:  varactor_span_per_swing      = value;
            10: varactor_center_per_swing    = value;
            11: tank_swing                   = value;
            12: bit_swing_ratio[0]           = value;
            13: bit_swing_ratio[1]           = value;
            14: bit_swing_ratio[2]           = value;
            15: bit_swing_ratio[3]           = value;
            16: tune_swing_slope             = value;
            17: supply_nominal               = value;
            18: supply_coefficient           = value;
            19: temperature_nominal          = value;
            20: fixed_capacitance_per_kelvin = value;
            21: bank_capacitance_per_kelvin  = value;
            22: varactor_span_per_kelvin     = value;
            23: varactor_center_per_kelvin   = value;
            24: swing_per_kelvin             = value;
        endcase
    endtask

    task automatic load(input string path);
        int    handle, number, index, words;
        string line, name, text, extra;
        real   value;
        bit    seen [NAMES];

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "rostank_model: cannot open coefficient table %s", path);

        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            name = "";
            words = $sscanf(line, "%s %s %s", name, text, extra);
            if (words <= 0 || name.substr(0, 0) == "#")
                continue;
            if (words != 2)
                $fatal(1, "rostank_model: %s:%0d: expected a name and a value", path, number);

            // the whole word must be the number: "1.2e-9x" is garbled
            extra = "";
            if ($sscanf(text, "%f%s", value, extra) != 1 || extra != "")
                $fatal(1, "rostank_model: %s:%0d: %s is not a number", path, number, text);

            index = 0;
            while (index < NAMES && name_of(index) != name)
                index++;
            if (index == NAMES)
                $fatal(1, "rostank_model: %s:%0d: unknown name %s", path, number, name);
            if (seen[index])
                $fatal(1, "rostank_model: %s:%0d: %s given twice", path, number, name);
            seen[index] = 1;
            set_value(index, value);
        end
        $fclose(handle);

        for (index = 0; index < NAMES; index++)
            if (!seen[index])
                $fatal(1, "rostank_model: %s: %s is missing", path, name_of(index));
        generation++;
    endtask

endmodule
