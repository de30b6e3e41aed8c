`timescale 1s/1fs

module record;

    localparam real pi = 3.14159265358979323846;

    // clk rises mid-swing at 101 ns, as the benches' clock sources do
    localparam real first_rise = 101e-9;

    // inputs move every 5 ns, and every 0.25 ns from 25 ns before to 5 ns after each sampling
    // instant, which keeps the sampled value within about 10 nV of the continuous sine
    localparam real coarse = 5e-9;
    localparam real fine = 0.25e-9;

    real vdd = 0.0;
    real vss = 0.0;
    real inp = 0.6;
    real inn = 0.6;
    real outp, outn;
    logic clk = 0;
    logic en = 0;

    real period, track;

    thrumboot dut (.vdd, .vss, .en, .clk, .inp, .inn, .outp, .outn);

    function automatic bit near_sample(real t);
        real phase;
        phase = t - first_rise - track - dut.t_bot;
        phase = phase - period * $floor(phase / period);
        return phase > period - 25e-9 || phase < 5e-9;
    endfunction

    function automatic int positive_plusarg(string name);
        string text;
        bit digits;

        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "record: +%s is required", name);
        digits = text.len() > 0 && text.len() < 10;
        for (int i = 0; i < text.len(); i++)
            digits &= text[i] >= "0" && text[i] <= "9";
        if (!digits || text.atoi() < 1)
            $fatal(1, "record: +%s must be a positive integer, got \"%s\"", name, text);
        return text.atoi();
    endfunction

    // a plain positive decimal with an optional exponent, or fallback when the plusarg is absent
    function automatic real seconds_plusarg(string name, real fallback);
        string text;
        real value;
        int digits, i;

        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        digits = 0;
        i = 0;
        while (i < text.len() && ((text[i] >= "0" && text[i] <= "9") || text[i] == ".")) begin
            digits += text[i] != ".";
            i++;
        end
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && text[i] == "-") i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") i++;
        end
        if (digits == 0 || i != text.len() || $sscanf(text, "%f", value) != 1)
            $fatal(1, "record: +%s must be a time in seconds, got \"%s\"", name, text);
        return value;
    endfunction

    initial begin
        string out;
        int points, bin, fd;
        string text;
        real f_in, held, strobe, hold_start, hold_end;

        if (!$value$plusargs("out=%s", out) || out == "")
            $fatal(1, "record: +out is required");
        points = positive_plusarg("points");

        // the clock is high (track) for track seconds of every period
        period = seconds_plusarg("period", 4e-6);
        track = seconds_plusarg("track", 2e-6);
        if (!(period >= 100e-9) || !(track >= 20e-9 && track <= period - 20e-9))
            $fatal(1, "record: +track=%g s is not within the +period=%g s less 20 ns at either end", track, period);

        // in the hold from 2.2 ns after clk falls to the next rise, mid-hold unless given
        hold_start = first_rise + track + 2.2e-9;
        hold_end = first_rise + period;
        strobe = seconds_plusarg("strobe", 100e-9 + (period + track) / 2.0);
        text = $sformatf("%g", strobe);
        void'($value$plusargs("strobe=%s", text));
        if (!(strobe >= hold_start && strobe <= hold_end))
            $fatal(1, "record: +strobe=%s is not in the hold, %g to %g s into the clock", text, hold_start, hold_end);

        bin = positive_plusarg("bin");
        if (2 * bin >= points)
            $fatal(1, "record: +bin=%0d is not below half of +points=%0d", bin, points);
        f_in = bin / (period * points);

        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "record: cannot write %s", out);

        // the edges of benches/sfdr.sp at mid-swing
        fork
            forever begin
                inp = 0.6 + 0.4 * $sin(2.0 * pi * f_in * $realtime);
                inn = 0.6 - 0.4 * $sin(2.0 * pi * f_in * $realtime);
                #(near_sample($realtime) ? fine : coarse);
            end
            #10e-9 vdd = dut.corner_vdd;
            #21e-9 en = 1;
            begin
                #(first_rise);
                forever begin
                    clk = 1;
                    #(track) clk = 0;
                    #(period - track);
                end
            end
        join_none

        // strobes after three warm-up clocks
        for (int k = 3; k < points + 3; k++) begin
            #(strobe + period * k - $realtime);
            held = outp - outn;
            if (held - held != 0.0)
                $fatal(1, "record: held value %0d is not finite", k - 3);
            $fwrite(fd, "%.9e\n", held);
        end
        $fclose(fd);
        $finish;
    end

endmodule
