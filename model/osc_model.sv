// Relaxation oscillator model

`timescale 1ns / 1fs

module osc_model (
    input  logic       en,
    input  logic       range,
    input  logic [2:0] src,
    input  logic [2:0] snk,
    output logic       clk_out
);

    localparam real SECOND = 1e9;
    localparam int  COUNT = 44;

    // Block figures from the parameter file
    real cap_a;
    real cap_b;
    real v_high;
    real v_low;
    real window;
    real charge_src [8];
    real charge_snk [8];
    real discharge_src [8];
    real discharge_snk [8];
    real delay_hi_a;
    real delay_lo_a;
    real delay_hi_b;
    real delay_lo_b;
    real overdrive_hi_a;
    real overdrive_lo_a;
    real overdrive_hi_b;
    real overdrive_lo_b;
    bit  loaded = 1'b0;

    // Ramp state, valid at last_update
    real        ramp = 0.0;
    real        slope = 0.0;
    realtime    last_update = 0.0;
    logic       dir = 1'b1;
    logic       range_q = 1'b1;
    bit         turning = 1'b0;
    realtime    turn_time = 0.0;
    logic [2:0] src_used = 3'd0;
    logic [2:0] snk_used = 3'd0;

    assign clk_out = dir;

    function automatic string parameter_name(input int index);
        if (index < 4) begin
            case (index)
                0: return "cap_a";
                1: return "cap_b";
                2: return "v_high";
                default: return "v_low";
            endcase
        end
        if (index < 12) return $sformatf("charge_src%0d", index - 4);
        if (index < 20) return $sformatf("charge_snk%0d", index - 12);
        if (index < 28) return $sformatf("discharge_src%0d", index - 20);
        if (index < 36) return $sformatf("discharge_snk%0d", index - 28);
        case (index)
            36: return "delay_hi_a";
            37: return "delay_lo_a";
            38: return "delay_hi_b";
            39: return "delay_lo_b";
            40: return "overdrive_hi_a";
            41: return "overdrive_lo_a";
            42: return "overdrive_hi_b";
            default: return "overdrive_lo_b";
        endcase
    endfunction

    function automatic real charge_current(input logic [2:0] src_code, input logic [2:0] snk_code);
        return charge_src[src_code] + charge_snk[snk_code] - (charge_src[0] + charge_snk[0]) / 2.0;
    endfunction

    function automatic real discharge_current(input logic [2:0] src_code,
                                              input logic [2:0] snk_code);
        return discharge_src[src_code] + discharge_snk[snk_code]
               - (discharge_src[0] + discharge_snk[0]) / 2.0;
    endfunction

    function automatic real cap();
        return range_q ? cap_b : cap_a;
    endfunction

    // Comparator and latch delay, t_d = delay + overdrive / slope
    function automatic real delay_hi(input real ramp_slope);
        return range_q ? delay_hi_b + overdrive_hi_b / ramp_slope
                       : delay_hi_a + overdrive_hi_a / ramp_slope;
    endfunction

    function automatic real delay_lo(input real ramp_slope);
        return range_q ? delay_lo_b + overdrive_lo_b / ramp_slope
                       : delay_lo_a + overdrive_lo_a / ramp_slope;
    endfunction

    task automatic read_parameters();
        string file_name;
        string line;
        string name;
        string rest;
        real   value [COUNT];
        bit    seen [COUNT];
        real   number;
        int    handle;
        int    line_number;
        int    fields;
        int    index;

        if (!$value$plusargs("params=%s", file_name))
            $fatal(1, "osc_model: no +params=FILE given");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "osc_model: cannot open %s", file_name);
        foreach (seen[i]) seen[i] = 1'b0;

        // Take one name and value a line
        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            fields = $sscanf(line, "%s %g %s", name, number, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "osc_model: %s line %0d is not one name and one number: %s",
                       file_name, line_number, line);
            if (number != number || number > 1e30 || number < -1e30)
                $fatal(1, "osc_model: %s line %0d holds no finite value", file_name, line_number);

            index = -1;
            for (int i = 0; i < COUNT; i++) if (parameter_name(i) == name) index = i;
            if (index < 0)
                $fatal(1, "osc_model: %s line %0d has the unknown name %s", file_name, line_number,
                       name);
            if (seen[index])
                $fatal(1, "osc_model: %s line %0d repeats %s", file_name, line_number, name);
            seen[index] = 1'b1;
            value[index] = number;
        end
        $fclose(handle);

        foreach (seen[i])
            if (!seen[i]) $fatal(1, "osc_model: %s has no %s", file_name, parameter_name(i));

        // Unpack and check the signs
        cap_a = value[0];
        cap_b = value[1];
        v_high = value[2];
        v_low = value[3];
        for (int code = 0; code < 8; code++) begin
            charge_src[code] = value[4 + code];
            charge_snk[code] = value[12 + code];
            discharge_src[code] = value[20 + code];
            discharge_snk[code] = value[28 + code];
        end
        delay_hi_a = value[36];
        delay_lo_a = value[37];
        delay_hi_b = value[38];
        delay_lo_b = value[39];
        overdrive_hi_a = value[40];
        overdrive_lo_a = value[41];
        overdrive_hi_b = value[42];
        overdrive_lo_b = value[43];
        window = v_high - v_low;

        for (int i = 0; i < 36; i++)
            if (value[i] <= 0.0 && i != 3)
                $fatal(1, "osc_model: %s must be positive, not %g", parameter_name(i), value[i]);
        for (int i = 36; i < 40; i++)
            if (value[i] < 0.0)
                $fatal(1, "osc_model: %s must not be negative, not %g", parameter_name(i),
                       value[i]);
        if (v_low < 0.0) $fatal(1, "osc_model: v_low must not be negative, not %g", v_low);
        if (window <= 0.0) $fatal(1, "osc_model: v_high %g is not above v_low %g", v_high, v_low);

        // A steep table can still leave a code with no ramp current.
        for (int code = 0; code < 8; code++) begin
            if (charge_current(code[2:0], 0) <= 0.0 || charge_current(0, code[2:0]) <= 0.0 ||
                discharge_current(code[2:0], 0) <= 0.0 || discharge_current(0, code[2:0]) <= 0.0)
                $fatal(1, "osc_model: code %0d of %s leaves no ramp current", code, file_name);
        end

        $display({"osc_model: %0d values from %s, cap_a %.4g F, cap_b %.4g F, window %.4g V ",
                  "(%.4g to %.4g), code 0 %.4g A up and %.4g A down, delays A %.4g/%.4g s, ",
                  "B %.4g/%.4g s, overdrives A %.4g/%.4g V, B %.4g/%.4g V"},
                 COUNT, file_name, cap_a, cap_b, window, v_low, v_high,
                 charge_current(0, 0), discharge_current(0, 0),
                 delay_hi_a, delay_lo_a, delay_hi_b, delay_lo_b,
                 overdrive_hi_a, overdrive_lo_a, overdrive_hi_b, overdrive_lo_b);
        loaded = 1'b1;
    endtask

    // Bring the ramp up to the present time
    task automatic advance();
        ramp = ramp + slope * ($realtime - last_update) / SECOND;
        last_update = $realtime;
    endtask

    // Take the slope from the present codes
    task automatic set_slope();
        // Icarus 13 returns 1 from $isunknown of any concatenation, so each code is tested alone.
        if ($isunknown(src) || $isunknown(snk))
            $fatal(1, "osc_model: src %b or snk %b unknown while enabled at %t", src, snk,
                   $realtime);
        src_used = src;
        snk_used = snk;
        if (dir) slope = charge_current(src, snk) / cap();
        else slope = -discharge_current(src, snk) / cap();
    endtask

    // Time to the next crossing or turn
    function automatic real time_to_event();
        real crossing;

        if (turning) return (turn_time - $realtime) / SECOND;
        if (dir) crossing = (v_high - ramp) / slope;
        else crossing = (v_low - ramp) / slope;
        return (crossing > 0.0) ? crossing : 0.0;
    endfunction

    initial begin : run
        real delay;
        real turn_delay;
        bit  timed_out;

        read_parameters();

        forever begin
            // Hold the ramp at ground while disabled
            if (en !== 1'b1) begin
                ramp = 0.0;
                slope = 0.0;
                dir = 1'b1;
                range_q = 1'b1;
                turning = 1'b0;
                wait (en === 1'b1);
                last_update = $realtime;
            end

            // Wait for the next event or a change of the inputs
            set_slope();
            delay = time_to_event();
            timed_out = 1'b0;
            fork
                #(delay * SECOND) timed_out = 1'b1;
                wait (en !== 1'b1 || src !== src_used || snk !== snk_used);
            join_any
            disable fork;

            advance();

            if (en === 1'b1 && timed_out) begin
                if (!turning) begin
                    // Crossing, the turn follows one comparator and latch delay later
                    // The ramp is set to the threshold because the wait was rounded to 1 fs.
                    ramp = dir ? v_high : v_low;
                    turning = 1'b1;
                    turn_delay = dir ? delay_hi(slope) : delay_lo(-slope);
                    if (turn_delay < 0.0)
                        $fatal(1, "osc_model: turn delay %g s is negative at a slope of %g V/s",
                               turn_delay, slope);
                    turn_time = $realtime + turn_delay * SECOND;
                end else begin
                    // Turn, the range is taken at the start of a charge ramp
                    turning = 1'b0;
                    dir = !dir;
                    if (dir) begin
                        if ($isunknown(range))
                            $fatal(1, "osc_model: range unknown at %t", $realtime);
                        range_q = range;
                    end
                end
            end
        end
    end

endmodule
