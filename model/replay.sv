`timescale 1s/1fs

module replay;

    real vdd = 0.0;
    real vss = 0.0;
    real inp = 0.6;
    real inn = 0.6;
    real outp, outn;
    logic clk = 0;
    logic en = 0;

    thrumboot dut (.vdd, .vss, .en, .clk, .inp, .inn, .outp, .outn);

    real event_time [$];
    logic event_clk [$];
    real event_p [$];
    real event_n [$];
    real read_time [$];

    // rows of the file read last, and their line numbers
    string rows [$];
    int row_numbers [$];

    function automatic bit finite(real value);
        return value - value == 0.0;
    endfunction

    function automatic string file_plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text) || text == "")
            $fatal(1, "replay: +%s is required", name);
        return text;
    endfunction

    // lines of a file less comments, blank lines and line ends
    task automatic read_rows(string path);
        int fd, number;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "replay: cannot open %s", path);
        number = 0;
        rows.delete();
        row_numbers.delete();
        while ($fgets(line, fd)) begin
            number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            rows.push_back(line);
            row_numbers.push_back(number);
        end
        $fclose(fd);
        if (rows.size() == 0)
            $fatal(1, "replay: %s holds no rows", path);
    endtask

    // rows "time clk inp inn": from time on, clk (0 or 1) and the inputs in volts
    task automatic read_events(string path);
        string level, extra;
        real t, p, n, previous;

        read_rows(path);
        previous = 0.0;
        foreach (rows[index]) begin
            if ($sscanf(rows[index], "%f %s %f %f %s", t, level, p, n, extra) != 4)
                $fatal(1, "replay: %s:%0d: expected time, clk, inp and inn, got \"%s\"", path, row_numbers[index], rows[index]);
            if (!finite(t) || !finite(p) || !finite(n))
                $fatal(1, "replay: %s:%0d: a value is not finite: \"%s\"", path, row_numbers[index], rows[index]);
            if (level != "0" && level != "1")
                $fatal(1, "replay: %s:%0d: clk must be 0 or 1, got \"%s\"", path, row_numbers[index], level);
            if (t < previous)
                $fatal(1, "replay: %s:%0d: time %g s falls below %g s", path, row_numbers[index], t, previous);
            event_time.push_back(t);
            event_clk.push_back(level == "1");
            event_p.push_back(p);
            event_n.push_back(n);
            previous = t;
        end
    endtask

    // rows "time", rising
    task automatic read_reads(string path);
        string extra;
        real t, previous;

        read_rows(path);
        previous = 0.0;
        foreach (rows[index]) begin
            if ($sscanf(rows[index], "%f %s", t, extra) != 1 || !finite(t))
                $fatal(1, "replay: %s:%0d: expected a time, got \"%s\"", path, row_numbers[index], rows[index]);
            if (t <= previous)
                $fatal(1, "replay: %s:%0d: time %g s does not rise from %g s", path, row_numbers[index], t, previous);
            read_time.push_back(t);
            previous = t;
        end
    endtask

    initial begin
        string out;
        int fd;

        read_events(file_plusarg("events"));
        read_reads(file_plusarg("reads"));
        out = file_plusarg("out");
        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "replay: cannot write %s", out);

        fork
            #10e-9 vdd = dut.corner_vdd;
            #21e-9 en = 1;
            foreach (event_time[index]) begin
                #(event_time[index] - $realtime);
                inp = event_p[index];
                inn = event_n[index];
                clk = event_clk[index];
            end
        join_none

        foreach (read_time[index]) begin
            #(read_time[index] - $realtime);
            if (!finite(outp) || !finite(outn))
                $fatal(1, "replay: outputs at %g s are not finite", read_time[index]);
            $fwrite(fd, "%.9e %.9e %.9e\n", read_time[index], outp, outn);
        end
        $fclose(fd);
        $finish;
    end

endmodule
