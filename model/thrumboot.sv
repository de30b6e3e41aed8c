`timescale 1s/1fs

// the plusargs +params, +noise and +seed, when given, take the place of PARAMS, NOISE and SEED
module thrumboot #(
    parameter string PARAMS = "",
    parameter int NOISE = 1,
    parameter int SEED = 1
) (
    input real vdd,
    input real vss,
    input logic en,
    input logic clk,
    input real inp,
    input real inn,
    output real outp,
    output real outn
);

    localparam real boltzmann = 1.380649e-23;
    localparam real pi = 3.14159265358979323846;

    // inputs are piecewise linear between changes up to ramp_limit apart and step otherwise,
    // and past the latest change its slope carries on, so a sine driver should step finely
    // near the sampling instant
    localparam real ramp_limit = 10e-9;
    localparam real refresh = 20e-9;

    localparam int ped_order = 11;
    localparam int keys = 36;

    // tables (vdd and vss are not modelled)
    real corner_vdd, temp_k, v_center, v_half, r_source, c_hold, t_bot;
    real ron [5];
    real ped [ped_order + 1];
    real leak_00, leak_10, leak_01, leak_20, leak_11, leak_02;
    real rec_tau_on, rec_tau_off, rec_center, rec_width, rec_coupling, rec_gain;

    string names [keys] = '{"corner_vdd", "temp_k", "v_center", "v_half", "r_source", "c_hold", "t_bot",
        "ron_0", "ron_1", "ron_2", "ron_3", "ron_4",
        "ped_0", "ped_1", "ped_2", "ped_3", "ped_4", "ped_5", "ped_6", "ped_7", "ped_8", "ped_9", "ped_10", "ped_11",
        "leak_00", "leak_10", "leak_01", "leak_20", "leak_11", "leak_02",
        "rec_tau_on", "rec_tau_off", "rec_center", "rec_width", "rec_coupling", "rec_gain"};

    string path = PARAMS;
    int noise = NOISE;
    int seed = SEED;

    // per side, p then n
    real level [2];
    real t_update [2];
    real u_update [2];
    real t_change [2];
    real u_change [2];
    real slope [2];

    // recovery of the comparator fixture's input device, ln u of its state u in seconds,
    // and the difference and level at its last step
    real recovery [2];
    real t_recovery = -1.0;
    real d_recovery [2];
    real v_recovery [2];

    bit tracking = 0;
    bit holding = 0;
    int edges = 0;
    int sample_due = 0;

    wire track = clk & en;

    // equations
    // the per-change path is static, because Icarus runs automatic tasks about a third slower

    function real ron_at(real v);
        real x;
        x = v - v_center;
        return ron[0] + x * (ron[1] + x * (ron[2] + x * (ron[3] + x * ron[4])));
    endfunction

    // Chebyshev series in s = (v - v_center) / v_half
    function real pedestal(real v);
        real s, t_previous, t_now, t_next, sum;
        s = (v - v_center) / v_half;
        t_previous = 1.0;
        t_now = s;
        sum = ped[0] + ped[1] * s;
        for (int k = 2; k <= ped_order; k++) begin
            t_next = 2.0 * s * t_now - t_previous;
            t_previous = t_now;
            t_now = t_next;
            sum += ped[k] * t_now;
        end
        return sum;
    endfunction

    // rate at which u settles, from the difference of the side's own level less the other's
    function real recovery_rate(real d);
        real argument;
        argument = -(d - rec_center) / rec_width;
        return (argument > 700.0 ? 0.0 : 1.0 / (rec_tau_on * (1.0 + $exp(argument)))) + 1.0 / rec_tau_off;
    endfunction

    // share of the side's device that is off
    function real recovery_off(real d);
        real argument;
        argument = -(d - rec_center) / rec_width;
        return argument < -700.0 ? 0.0 : 1.0 / (1.0 + $exp(-argument));
    endfunction

    function real leak(real h, real u);
        real x, y;
        x = h - v_center;
        y = u - v_center;
        return leak_00 + leak_10 * x + leak_01 * y + leak_20 * x * x + leak_11 * x * y + leak_02 * y * y;
    endfunction

    function real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * pi * u2);
    endfunction

    function real input_at(int side, real t);
        real since;
        since = t - t_change[side];
        return u_change[side] + slope[side] * (since < ramp_limit ? since : ramp_limit);
    endfunction

    // state from the last update to t, the input running linearly to u
    task advance(int side, real t, real u);
        real dt, mid, tau, rate;
        dt = t - t_update[side];
        mid = 0.5 * (u_update[side] + u);

        if (dt > 0 && tracking) begin
            tau = (r_source + ron_at(mid)) * c_hold;
            if (!(tau > 0))
                $fatal(1, "thrumboot: track time constant %g s at %g V is not positive", tau, mid);
            rate = (u - u_update[side]) / dt;
            level[side] = u - rate * tau + (level[side] - u_update[side] + rate * tau) * $exp(-dt / tau);
        end else if (dt > 0 && holding) begin
            level[side] += leak(level[side], mid) * dt;
        end

        t_update[side] = t;
        u_update[side] = u;
    endtask

    // du/dt = 1 - rate u over the step since the last call, at the difference that held then,
    // and ln u moved by rec_coupling times the change of the level and the share of the device
    // that was off, because an on device's drain is held by its load; in hold the level moves
    // by rec_gain times the change of ln u
    // it runs on the refresh grid and at the clock edges, as the bench's fit does on its own
    // 20 ns grid, and not at every input change, which nearly doubled the time of a record
    task recover(real t);
        real dt, rate, decay, u, moved;
        dt = t - t_recovery;
        for (int side = 0; side < 2; side++) begin
            if (t_recovery < 0) begin
                d_recovery[side] = level[side] - level[1 - side];
                recovery[side] = -$ln(recovery_rate(d_recovery[side]));
            end else if (dt > 0) begin
                rate = recovery_rate(d_recovery[side]);
                decay = $exp(-rate * dt);
                u = $exp(recovery[side]) * decay + (1.0 - decay) / rate;
                moved = $ln(u) + rec_coupling * recovery_off(d_recovery[side]) * (level[side] - v_recovery[side])
                    - recovery[side];
                recovery[side] += moved;
                if (holding)
                    level[side] += rec_gain * moved;
            end
        end
        if (t_recovery < 0 || dt > 0) begin
            for (int side = 0; side < 2; side++) begin
                d_recovery[side] = level[side] - level[1 - side];
                v_recovery[side] = level[side];
            end
            t_recovery = t;
        end
    endtask

    task update();
        advance(0, $realtime, input_at(0, $realtime));
        advance(1, $realtime, input_at(1, $realtime));
        recover($realtime);
        outp = level[0];
        outn = level[1];
    endtask

    // outside track a ramp is only recorded, because leakage needs no finer steps than the refresh
    task input_changed(int side, real u);
        real t, gap;
        bit ramp;
        t = $realtime;
        gap = t - t_change[side];
        ramp = gap > 0 && gap <= ramp_limit;

        if (!ramp) begin
            advance(side, t, input_at(side, t));
            u_update[side] = u;
        end else if (tracking) begin
            u_update[side] = u_change[side] + (u - u_change[side]) * (t_update[side] - t_change[side]) / gap;
            advance(side, t, u);
        end
        outp = level[0];
        outn = level[1];

        slope[side] = ramp ? (u - u_change[side]) / gap : 0.0;
        t_change[side] = t;
        u_change[side] = u;
    endtask

    always @(inp) input_changed(0, inp);
    always @(inn) input_changed(1, inn);

    // track, sample and hold

    always @(track) begin
        edges++;
        if (track === 1'b1) begin
            update();
            holding = 0;
            tracking = 1;
        end else if (track === 1'b0 && tracking) begin
            sample_due <= #(t_bot) edges;
        end
    end

    always @(sample_due) begin
        if (sample_due == edges) begin
            update();
            for (int side = 0; side < 2; side++)
                level[side] += pedestal(level[side]) + (noise ? $sqrt(boltzmann * temp_k / c_hold) * gaussian() : 0.0);
            tracking = 0;
            holding = 1;
            outp = level[0];
            outn = level[1];
        end
    end

    // parameter file

    function automatic int key_index(string key);
        foreach (names[index])
            if (names[index] == key)
                return index;
        return -1;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_integer(string text);
        int i = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        if (i == text.len()) return 0;
        for (; i < text.len(); i++)
            if (!is_digit(text[i])) return 0;
        return 1;
    endfunction

    // plain decimal with an optional exponent
    function automatic bit is_decimal(string text);
        int i = 0;
        int digits = 0;

        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;

        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            if (!(i < text.len() && is_digit(text[i]))) return 0;
            while (i < text.len() && is_digit(text[i])) i++;
        end
        return i == text.len();
    endfunction

    task automatic load(string file);
        real entry [keys];
        int found [keys];
        int fd, number, index;
        string line, key, text, extra;
        real value;

        if (file == "")
            $fatal(1, "thrumboot: no parameter file given (PARAMS or +params)");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "thrumboot: cannot open parameter file %s", file);

        foreach (found[index]) found[index] = 0;
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] == "#")
                continue;

            if ($sscanf(line, "%s %s %s", key, text, extra) != 2)
                $fatal(1, "thrumboot: %s:%0d: expected a key and a value, got \"%s\"", file, number, line);
            index = key_index(key);
            if (index < 0)
                $fatal(1, "thrumboot: %s:%0d: unknown key %s", file, number, key);
            if (found[index])
                $fatal(1, "thrumboot: %s:%0d: key %s repeated from line %0d", file, number, key, found[index]);
            if (!is_decimal(text) || $sscanf(text, "%f", value) != 1 || value - value != 0.0)
                $fatal(1, "thrumboot: %s:%0d: value of %s is not a finite number: \"%s\"", file, number, key, text);
            entry[index] = value;
            found[index] = number;
        end
        $fclose(fd);

        foreach (names[index])
            if (!found[index])
                $fatal(1, "thrumboot: %s: key %s missing", file, names[index]);

        corner_vdd = entry[0];
        temp_k = entry[1];
        v_center = entry[2];
        v_half = entry[3];
        r_source = entry[4];
        c_hold = entry[5];
        t_bot = entry[6];
        for (int k = 0; k < 5; k++)
            ron[k] = entry[7 + k];
        for (int k = 0; k <= ped_order; k++)
            ped[k] = entry[12 + k];
        leak_00 = entry[24];
        leak_10 = entry[25];
        leak_01 = entry[26];
        leak_20 = entry[27];
        leak_11 = entry[28];
        leak_02 = entry[29];
        rec_tau_on = entry[30];
        rec_tau_off = entry[31];
        rec_center = entry[32];
        rec_width = entry[33];
        rec_coupling = entry[34];
        rec_gain = entry[35];

        if (!(c_hold > 0))
            $fatal(1, "thrumboot: %s: key c_hold must be positive, got %g", file, c_hold);
        if (!(temp_k > 0))
            $fatal(1, "thrumboot: %s: key temp_k must be positive, got %g", file, temp_k);
        if (t_bot < 0)
            $fatal(1, "thrumboot: %s: key t_bot must not be negative, got %g", file, t_bot);
        if (!(v_half > 0))
            $fatal(1, "thrumboot: %s: key v_half must be positive, got %g", file, v_half);
        if (!(rec_tau_on > 0) || !(rec_tau_off > 0))
            $fatal(1, "thrumboot: %s: keys rec_tau_on and rec_tau_off must be positive, got %g and %g",
                file, rec_tau_on, rec_tau_off);
        if (!(rec_width > 0))
            $fatal(1, "thrumboot: %s: key rec_width must be positive, got %g", file, rec_width);
    endtask

    initial begin
        string text;

        if ($value$plusargs("params=%s", text))
            path = text;
        if ($value$plusargs("noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "thrumboot: +noise must be 0 or 1, got \"%s\"", text);
            noise = text.atoi();
        end
        if ($value$plusargs("seed=%s", text)) begin
            if (!is_integer(text))
                $fatal(1, "thrumboot: +seed must be an integer, got \"%s\"", text);
            seed = text.atoi();
        end
        if (noise != 0 && noise != 1)
            $fatal(1, "thrumboot: noise must be 0 or 1, got %0d", noise);

        load(path);
        forever #(refresh) update();
    end

endmodule
