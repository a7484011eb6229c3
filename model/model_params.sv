// Loop parameters of the real-number model, read from a parameter file

`timescale 1ns / 1ps

package model_params;

    real vref_v;
    real a1_in;
    real a1_dac;
    real a1_dac3;
    real a1_dac2;
    real a1_dac1;
    real int1_pole;
    real int1_offset_v;
    real int1_settle_lin;
    real int1_settle_sq;
    real int1_feed;
    real int1_noise_v;
    real int1_swing_v;
    real int1_glitch3_v;
    real int1_glitch2_v;
    real int1_glitch1_v;
    real a2;
    real int2_pole;
    real int2_offset_v;
    real int2_swing_v;
    real adder_u;
    real adder_x1;
    real adder_x2;
    real comp_offset_v;
    real comp_noise_v;

    localparam int COUNT = 25;

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text.getc(first) == " " || text.getc(first) == "\t"))
            first++;
        while (last >= first && (text.getc(last) == " " || text.getc(last) == "\t"
                                 || text.getc(last) == "\n" || text.getc(last) == "\r"))
            last--;
        return (last < first) ? "" : text.substr(first, last);
    endfunction

    function automatic bit store(string name, real value);
        case (name)
            "vref_v":          vref_v = value;
            "a1_in":           a1_in = value;
            "a1_dac":          a1_dac = value;
            "a1_dac3":         a1_dac3 = value;
            "a1_dac2":         a1_dac2 = value;
            "a1_dac1":         a1_dac1 = value;
            "int1_pole":       int1_pole = value;
            "int1_offset_v":   int1_offset_v = value;
            "int1_settle_lin": int1_settle_lin = value;
            "int1_settle_sq":  int1_settle_sq = value;
            "int1_feed":       int1_feed = value;
            "int1_noise_v":    int1_noise_v = value;
            "int1_swing_v":    int1_swing_v = value;
            "int1_glitch3_v":  int1_glitch3_v = value;
            "int1_glitch2_v":  int1_glitch2_v = value;
            "int1_glitch1_v":  int1_glitch1_v = value;
            "a2":              a2 = value;
            "int2_pole":       int2_pole = value;
            "int2_offset_v":   int2_offset_v = value;
            "int2_swing_v":    int2_swing_v = value;
            "adder_u":         adder_u = value;
            "adder_x1":        adder_x1 = value;
            "adder_x2":        adder_x2 = value;
            "comp_offset_v":   comp_offset_v = value;
            "comp_noise_v":    comp_noise_v = value;
            default:           return 1'b0;
        endcase
        return 1'b1;
    endfunction

    // The Python side validates the file first, so this reader only guards against a file that
    // reaches the binary by another route.
    function automatic void load(string path);
        int fd;
        int equals;
        int found = 0;
        string line;
        string name;
        bit seen[string];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open parameter file %s", path);

        while ($fgets(line, fd) > 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line.getc(i) == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0)
                continue;

            equals = -1;
            for (int i = 0; i < line.len(); i++)
                if (line.getc(i) == "=") begin
                    equals = i;
                    break;
                end
            if (equals < 1)
                $fatal(1, "%s: not a 'name = value' line: %s", path, line);
            name = trim(line.substr(0, equals - 1));
            if (seen.exists(name))
                $fatal(1, "%s: %s is given twice", path, name);
            if (!store(name, trim(line.substr(equals + 1, line.len() - 1)).atoreal()))
                $fatal(1, "%s: unknown parameter %s", path, name);
            seen[name] = 1'b1;
            found++;
        end
        $fclose(fd);

        if (found != COUNT)
            $fatal(1, "%s: %0d of the %0d parameters given", path, found, COUNT);
    endfunction

    function automatic real clip(real value, real limit);
        if (value > limit)
            return limit;
        if (value < -limit)
            return -limit;
        return value;
    endfunction

endpackage
