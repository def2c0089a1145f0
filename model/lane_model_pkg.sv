`timescale 1ps / 1fs

package lane_model_pkg;

    // times shared with the transistor benches, in ps
    localparam real UI_PS = 500.0;
    localparam real REF_PERIOD_PS = 2000.0;
    localparam real LSB_PS = REF_PERIOD_PS / 64.0;
    localparam real TX_START_PS = 1000.0;
    localparam real REF_START_PS = 400.0;

    localparam int CODES = 64;
    localparam int CLOCKS = 8;

    typedef real real_list[$];

    real_list values[string];
    string params_path = "";

    // parameter file

    function automatic bit blank(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && blank(text[first])) first++;
        while (last >= first && blank(text[last])) last--;
        if (last < first) return "";
        return text.substr(first, last);
    endfunction

    function automatic bit numeric(string token);
        int digits = 0;
        for (int i = 0; i < token.len(); i++) begin
            byte character = token[i];
            if (character >= "0" && character <= "9") digits++;
            else if (!(character == "-" || character == "+" || character == "." || character == "e"
                       || character == "E"))
                return 0;
        end
        return digits > 0;
    endfunction

    function automatic void load(string path);
        int handle;
        int number = 0;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "params: cannot open %s", path);
        params_path = path;
        while ($fgets(line, handle) > 0) begin
            int equals = -1;
            int hash;
            string key;
            string rest;
            real_list list;
            number++;
            hash = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    hash = i;
                    break;
                end
            if (hash == 0) continue;
            line = trimmed(line.substr(0, hash - 1));
            if (line.len() == 0) continue;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "params: %s:%0d is not `key = values`", path, number);
            key = trimmed(line.substr(0, equals - 1));
            rest = line.substr(equals + 1, line.len() - 1);
            begin
                int start = -1;
                for (int i = 0; i <= rest.len(); i++) begin
                    if (i == rest.len() || blank(rest[i])) begin
                        if (start >= 0) begin
                            string token = rest.substr(start, i - 1);
                            if (!numeric(token))
                                $fatal(1, "params: %s:%0d: %s is not a number", path, number, token);
                            list.push_back(token.atoreal());
                            start = -1;
                        end
                    end else if (start < 0) start = i;
                end
            end
            if (list.size() == 0) $fatal(1, "params: %s:%0d: key %s has no value", path, number, key);
            if (values.exists(key)) $fatal(1, "params: %s:%0d: key %s given twice", path, number, key);
            values[key] = list;
        end
        $fclose(handle);
    endfunction

    function automatic void load_from_plusargs();
        string path;
        if (params_path != "") return;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
        load(path);
    endfunction

    function automatic real_list list_of(string key, int count);
        load_from_plusargs();
        if (!values.exists(key)) $fatal(1, "params: %s has no key %s", params_path, key);
        if (values[key].size() != count)
            $fatal(1, "params: %s holds %0d values, not %0d", key, values[key].size(), count);
        return values[key];
    endfunction

    function automatic real number_of(string key);
        real_list list = list_of(key, 1);
        return list[0];
    endfunction

    function automatic real_list table_of(string key);
        load_from_plusargs();
        if (!values.exists(key)) $fatal(1, "params: %s has no key %s", params_path, key);
        if (values[key].size() < 2) $fatal(1, "params: table %s needs at least two values", key);
        return values[key];
    endfunction

    // plusargs

    function automatic real real_plusarg(string name, real default_value);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if (!numeric(text)) $fatal(1, "+%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic longint int_plusarg(string name, longint default_value);
        longint value;
        if (!$value$plusargs({name, "=%d"}, value)) return default_value;
        return value;
    endfunction

    // random numbers, one xorshift64* stream a user

    class random_stream;
        longint unsigned state;

        function new(longint unsigned seed);
            state = seed ^ 64'h9E37_79B9_7F4A_7C15;
            if (state == 0) state = 1;
        endfunction

        function longint unsigned next();
            state ^= state >> 12;
            state ^= state << 25;
            state ^= state >> 27;
            return state * 64'h2545_F491_4F6C_DD1D;
        endfunction

        function real uniform();
            return (real'(next() >> 11) + 0.5) / 9007199254740992.0;
        endfunction

        function real gaussian();
            return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
        endfunction
    endclass

    // prbs as channel/sources.py sends it: b[k] = b[k - m] xor b[k - n], shifted in at bit 0

    class prbs_stream;
        int length;
        int tap;
        longint unsigned state;
        longint unsigned mask;

        function new(int order, longint unsigned seed);
            if (order == 7) begin
                length = 7;
                tap = 6;
            end else if (order == 31) begin
                length = 31;
                tap = 28;
            end else $fatal(1, "no PRBS%0d: use 7 or 31", order);
            mask = (64'd1 << length) - 1;
            state = seed & mask;
            if (state == 0) $fatal(1, "PRBS%0d seed must be nonzero", order);
        endfunction

        function bit next();
            bit value = 1'((state >> (length - 1)) ^ (state >> (tap - 1)));
            state = ((state << 1) | longint'(value)) & mask;
            return value;
        endfunction
    endclass

    localparam int SCAN_POINTS = 256;

    // one record a data or edge sample, filled by the channel and finished by its slicer

    typedef struct {
        real ideal_ps;
        real phase_ps;
        longint bit_index;
        bit sent;
        real victim_mv;
        real slope_mv_per_ps;
        real crosstalk_mv;
        int scan_count;
        real scan_mv [SCAN_POINTS];
    } sample_record;

    sample_record records[CLOCKS];

    // stimulus and records that a bench may move once the logic reports lock
    longint sj_from_bit = 64'h7FFF_FFFF_FFFF;
    longint jump_from_bit = 64'h7FFF_FFFF_FFFF;
    longint bits_sent = 0;

    // faults that a bench may switch on: the victim's transmitter stuck at 0 from a bit on,
    // a ring that runs free whatever inj holds or only at one rotator code, a ring that makes no edge
    // at a frequency code at or above a limit, and edge words that repeat the data words
    longint victim_stop_bit = 64'h7FFF_FFFF_FFFF;
    bit injection_stuck_off = 1'b0;
    int injection_deaf_code = -1;
    int ring_stop_code = CODES;
    bit edge_from_data = 1'b0;

    int record_handle = 0;
    bit record_samples = 1;
    bit record_edges = 1;
    real record_from_ps = 0.0;
    real record_to_ps = 0.0;
    real scan_span_ps = 0.0;
    real scan_step_ps = 0.0;

    function automatic bit recording(real now_ps);
        return record_handle != 0 && now_ps >= record_from_ps && now_ps < record_to_ps;
    endfunction

endpackage
