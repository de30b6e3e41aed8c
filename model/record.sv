`timescale 1s/1fs

module record;

    localparam real pi = 3.14159265358979323846;
    localparam real f_sample = 250e3;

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

    thrumboot dut (.vdd, .vss, .en, .clk, .inp, .inn, .outp, .outn);

    function automatic bit near_sample(real t);
        real phase;
        phase = t - 2.101e-6 - dut.t_bot;
        phase = phase - 4e-6 * $floor(phase / 4e-6);
        return phase > 4e-6 - 25e-9 || phase < 5e-9;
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

    // strobe time into each clock, in the hold from 2.2 ns to 2 us after clk falls
    function automatic real strobe_plusarg();
        string text;
        real value;
        int digits, i;

        if (!$value$plusargs("strobe=%s", text))
            return 3.1e-6;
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
            $fatal(1, "record: +strobe must be a time in seconds, got \"%s\"", text);
        if (!(value >= 2.1032e-6 && value <= 4.101e-6))
            $fatal(1, "record: +strobe=%s is not in the hold, 2.1032e-6 to 4.101e-6 s into the clock", text);
        return value;
    endfunction

    initial begin
        string out;
        int points, bin, fd;
        real f_in, held, strobe;

        if (!$value$plusargs("out=%s", out) || out == "")
            $fatal(1, "record: +out is required");
        points = positive_plusarg("points");
        strobe = strobe_plusarg();
        bin = positive_plusarg("bin");
        if (2 * bin >= points)
            $fatal(1, "record: +bin=%0d is not below half of +points=%0d", bin, points);
        f_in = f_sample * bin / points;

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
                #101e-9;
                forever begin
                    clk = 1;
                    #2e-6 clk = 0;
                    #2e-6;
                end
            end
        join_none

        // strobes after three warm-up clocks, in the middle of each hold unless +strobe says otherwise
        for (int k = 3; k < points + 3; k++) begin
            #(strobe + 4e-6 * k - $realtime);
            held = outp - outn;
            if (held - held != 0.0)
                $fatal(1, "record: held value %0d is not finite", k - 3);
            $fwrite(fd, "%.9e\n", held);
        end
        $fclose(fd);
        $finish;
    end

endmodule
