`timescale 1s/1fs

module thrumboot_tb;

    // terms of tests/cases/model_tb.par, repeated so that the checks do not rely on the model reading them
    localparam real v_center = 0.6;
    localparam real r_source = 500.0;
    localparam real c_hold = 1.6e-12;
    localparam real temp_k = 300.0;
    localparam real t_bot = 1.5e-9;
    localparam real ron_0 = 700.0, ron_1 = -150.0, ron_2 = 200.0, ron_3 = 50.0, ron_4 = -20.0;
    localparam real v_half = 0.4;
    real ped [12] = '{0.8e-3, -1.5e-3, 2e-3, -4e-3, 1e-3, 6e-5, -3e-5, 2e-5, -1e-5, 7e-6, -5e-6, 3e-6};
    localparam real leak_00 = 2.0, leak_10 = -200.0, leak_01 = 200.0;
    localparam real leak_20 = 50.0, leak_11 = -30.0, leak_02 = 20.0;

    localparam real refresh = 20e-9;

    real vdd = 1.2, vss = 0.0, inp = 0.6, inn = 0.6;
    logic clk = 0, en = 0;
    real quiet_p, quiet_n, first_p, first_n, again_p, again_n, other_p, other_n;
    int failures = 0;

    thrumboot #(.PARAMS("tests/cases/model_tb.par"), .NOISE(0)) quiet (vdd, vss, en, clk, inp, inn, quiet_p, quiet_n);
    thrumboot #(.PARAMS("tests/cases/model_tb.par"), .NOISE(1), .SEED(7)) first (vdd, vss, en, clk, inp, inn, first_p, first_n);
    thrumboot #(.PARAMS("tests/cases/model_tb.par"), .NOISE(1), .SEED(7)) again (vdd, vss, en, clk, inp, inn, again_p, again_n);
    thrumboot #(.PARAMS("tests/cases/model_tb.par"), .NOISE(1), .SEED(8)) other (vdd, vss, en, clk, inp, inn, other_p, other_n);

    // terms of tests/cases/model_recovery.par
    localparam real rec_tau_on = 100e-9, rec_tau_off = 20e-6, rec_width = 0.02, rec_gain = 50e-6;
    real recovering_p, recovering_n;
    thrumboot #(.PARAMS("tests/cases/model_recovery.par"), .NOISE(0)) recovering (vdd, vss, en, clk, inp, inn,
        recovering_p, recovering_n);

    // terms of tests/cases/model_coupling.par
    localparam real rec_coupling = 10.0;
    real coupled_p, coupled_n;
    thrumboot #(.PARAMS("tests/cases/model_coupling.par"), .NOISE(0)) coupled (vdd, vss, en, clk, inp, inn,
        coupled_p, coupled_n);

    function automatic real ron(real v);
        real x = v - v_center;
        return ron_0 + ron_1 * x + ron_2 * x ** 2 + ron_3 * x ** 3 + ron_4 * x ** 4;
    endfunction

    // T_k(s) = cos(k acos(s))
    function automatic real pedestal(real v);
        real s = (v - v_center) / v_half;
        real sum = 0;
        foreach (ped[k])
            sum += ped[k] * $cos(k * $acos(s));
        return sum;
    endfunction

    function automatic real leak(real h, real u);
        real x = h - v_center;
        real y = u - v_center;
        return leak_00 + leak_10 * x + leak_01 * y + leak_20 * x ** 2 + leak_11 * x * y + leak_02 * y ** 2;
    endfunction

    function automatic real magnitude(real value);
        return value < 0 ? -value : value;
    endfunction

    task automatic check(string name, bit pass, string detail);
        if (pass) begin
            $display("PASS %s: %s", name, detail);
        end else begin
            $display("FAIL %s: %s", name, detail);
            failures++;
        end
    endtask

    // the model refreshes its outputs on a 20 ns grid, so reads sit 1 ps after a grid point
    task automatic to_grid(real lead);
        #(refresh * $ceil(($realtime + lead) / refresh) - lead - $realtime);
    endtask

    // levels set in hold, then 2 us of track and the sample
    task automatic cycle(real p, real n, bit check_track);
        real start_p, start_n, dt, expected_p, expected_n;

        inp = p;
        inn = n;
        #1e-6;
        to_grid(4e-9);
        start_p = quiet_p;
        start_n = quiet_n;
        clk = 1;
        #4.000001e-9;

        if (check_track) begin
            dt = 4.000001e-9;
            expected_p = p + (start_p - p) * $exp(-dt / ((r_source + ron(p)) * c_hold));
            expected_n = n + (start_n - n) * $exp(-dt / ((r_source + ron(n)) * c_hold));
            check("track", magnitude(quiet_p - expected_p) < 1e-6 && magnitude(quiet_n - expected_n) < 1e-6,
                $sformatf("4 ns into track from %.4f to %.4f V: %.6f V, expected %.6f V; from %.4f to %.4f V: %.6f V, expected %.6f V",
                    start_p, p, quiet_p, expected_p, start_n, n, quiet_n, expected_n));
        end

        #(2e-6 - 4.000001e-9);
        clk = 0;
        #(t_bot + 1e-9);
    endtask

    real levels [6] = '{0.2, 1.0, 0.6, 0.35, 1.0, 0.85};

    initial begin
        real error_p, error_n, start_p, start_n, expected_p, expected_n, t;
        real sigma, sum_pp, sum_nn, sum_pn, draw_p, draw_n, rms, correlation;
        int same, differ, draws;

        #100e-9 en = 1;

        // a held dc level is the input plus its pedestal
        same = 0;
        differ = 0;
        foreach (levels[index]) begin
            cycle(levels[index], 1.2 - levels[index], index > 0);
            error_p = quiet_p - levels[index] - pedestal(levels[index]);
            error_n = quiet_n - (1.2 - levels[index]) - pedestal(1.2 - levels[index]);
            check("held", magnitude(error_p) < 1e-8 && magnitude(error_n) < 1e-8,
                $sformatf("inp %.2f V held %.3e V off its pedestal %.4e V, inn %.2f V held %.3e V off its pedestal %.4e V",
                    levels[index], error_p, pedestal(levels[index]), 1.2 - levels[index], error_n, pedestal(1.2 - levels[index])));
            same += first_p == again_p && first_n == again_n;
            differ += first_p != other_p && first_n != other_n;
        end

        // droop over a long hold follows the input on either side
        cycle(1.0, 0.2, 1);
        start_p = quiet_p;
        start_n = quiet_n;
        inp = 0.3;
        inn = 0.9;
        expected_p = start_p;
        expected_n = start_n;
        t = $realtime;
        #20e-6;
        to_grid(-1e-12);
        for (int step = 0; step < 1000; step++) begin
            expected_p += leak(expected_p, 0.3) * ($realtime - t) / 1000;
            expected_n += leak(expected_n, 0.9) * ($realtime - t) / 1000;
        end
        check("droop", quiet_p - start_p < 0 && magnitude(quiet_p - expected_p) < 1e-3 * magnitude(expected_p - start_p),
            $sformatf("held %.4f V, input 0.3 V: %.4e V in %.2f us, expected %.4e V",
                start_p, quiet_p - start_p, ($realtime - t) * 1e6, expected_p - start_p));
        check("droop", quiet_n - start_n > 0 && magnitude(quiet_n - expected_n) < 1e-3 * magnitude(expected_n - start_n),
            $sformatf("held %.4f V, input 0.9 V: %.4e V in %.2f us, expected %.4e V",
                start_n, quiet_n - start_n, ($realtime - t) * 1e6, expected_n - start_n));

        // coupling: in track the state of the off side moves with its level, and that of the on side does not
        cycle(1.0, 0.2, 0);
        inp = 0.9;
        inn = 0.3;
        #1e-6;
        to_grid(4e-9);
        start_p = coupled.recovery[0];
        start_n = coupled.recovery[1];
        clk = 1;
        #100e-9;
        to_grid(-1e-12);
        check("coupling", magnitude(coupled.recovery[0] - start_p) < 0.01
                && magnitude((coupled.recovery[1] - start_n) / (rec_coupling * 0.1) - 1) < 0.01,
            $sformatf("ln u moved by %.4f on the on side and by %.4f on the off side, expected 0 and %.4f",
                coupled.recovery[0] - start_p, coupled.recovery[1] - start_n, rec_coupling * 0.1));
        #(2e-6 - 100e-9);
        clk = 0;
        #(t_bot + 1e-9);

        // recovery: from settled with p above n, the levels swap at the next track, and the
        // p side drifts over each later hold by rec_gain ln(u(end) / u(start)), u rising from its
        // on value towards the off rate's 1 / rate from the swap; n stays put
        for (int k = 0; k < 6; k++)
            cycle(1.0, 0.2, 0);
        inp = 0.2;
        inn = 1.0;
        #1e-6;
        to_grid(4e-9);
        t = $realtime;
        for (int k = 0; k < 5; k++) begin
            real u_on, rate_off, u_start, u_end, expected, drift_p, drift_n;
            #(t + 4e-6 * k - $realtime) clk = 1;
            #2e-6 clk = 0;
            #(t_bot + 1e-9);
            to_grid(-1e-12);
            start_p = recovering_p;
            start_n = recovering_n;
            u_start = $realtime - t;
            #1.9e-6;
            to_grid(-1e-12);
            u_end = $realtime - t;
            u_on = 1.0 / (1.0 / (rec_tau_on * (1.0 + $exp(-0.8 / rec_width))) + 1.0 / rec_tau_off);
            rate_off = 1.0 / (rec_tau_on * (1.0 + $exp(0.8 / rec_width))) + 1.0 / rec_tau_off;
            u_start = 1.0 / rate_off + (u_on - 1.0 / rate_off) * $exp(-rate_off * u_start);
            u_end = 1.0 / rate_off + (u_on - 1.0 / rate_off) * $exp(-rate_off * u_end);
            expected = rec_gain * $ln(u_end / u_start);
            drift_p = recovering_p - start_p;
            drift_n = recovering_n - start_n;
            check("recovery", magnitude(drift_p / expected - 1) < 0.02 && magnitude(drift_n) < 1e-3 * expected,
                $sformatf("hold %0d after the swap: p drifts %.4f uV, expected %.4f uV; n drifts %.2e uV",
                    k + 1, drift_p * 1e6, expected * 1e6, drift_n * 1e6));
        end
        #(t + 20e-6 - $realtime);

        // kT/C draws: repeated by their seed, independent per side, of the right size
        sigma = $sqrt(1.380649e-23 * temp_k / c_hold);
        sum_pp = 0;
        sum_nn = 0;
        sum_pn = 0;
        draws = 200;
        for (int k = 0; k < draws; k++) begin
            cycle(0.6, 0.6, 0);
            draw_p = first_p - quiet_p;
            draw_n = first_n - quiet_n;
            sum_pp += draw_p ** 2;
            sum_nn += draw_n ** 2;
            sum_pn += draw_p * draw_n;
            same += first_p == again_p && first_n == again_n;
            differ += first_p != other_p && first_n != other_n;
        end
        check("seed", same == draws + $size(levels), $sformatf("%0d of %0d samples equal with the same seed",
            same, draws + $size(levels)));
        check("seed", differ == draws + $size(levels), $sformatf("%0d of %0d samples differ with another seed",
            differ, draws + $size(levels)));
        rms = $sqrt((sum_pp + sum_nn) / (2 * draws));
        check("noise", magnitude(rms / sigma - 1) < 0.15,
            $sformatf("rms %.2f uV over %0d draws, sqrt(kT/C) %.2f uV", rms * 1e6, 2 * draws, sigma * 1e6));
        correlation = sum_pn / $sqrt(sum_pp * sum_nn);
        check("noise", magnitude(correlation) < 0.25, $sformatf("correlation of p and n draws %.3f", correlation));

        if (failures > 0)
            $fatal(1, "FAIL thrumboot_tb: %0d checks failed", failures);
        $display("PASS thrumboot_tb");
        $finish;
    end

endmodule
