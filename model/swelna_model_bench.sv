`timescale 1fs/1fs

module swelna_model_bench #(
    parameter real gain_max_low_db = 27.6,
    parameter real gain_max_high_db = 27.0,
    parameter real knee_low_code = 5.0,
    parameter real knee_high_code = 5.1,
    parameter real detune_low_db = 0.0,
    parameter real detune_high_db = 0.0,
    parameter real nf_low_db = 5.8,
    parameter real nf_high_db = 6.0,
    parameter real vsat_low_v = 0.6,
    parameter real vsat_high_v = 0.6,
    parameter real tau_rise_ps = 300.0,
    parameter real tau_fall_ps = 800.0,
    parameter integer step_fs = 250,
    parameter integer seed = 1,
    parameter integer code_low = 4,
    parameter integer code_high = 4
);

    localparam real centre_low_hz = 120.0e9;
    localparam real centre_high_hz = 140.0e9;
    localparam integer window_fs = 50000;
    localparam integer window_steps = window_fs / step_fs;
    localparam integer half_step_fs = step_fs / 2;
    localparam real step_s = step_fs * 1.0e-15;
    localparam real bandwidth_hz = 1.0 / (2.0 * step_s);
    localparam real kt0_w_per_hz = 1.380649e-23 * 290.0;
    localparam real r0_ohm = 50.0;
    localparam real two_pi = 6.283185307179586;

    localparam real tone_dbm = -40.0;
    localparam integer tone_windows = 4;
    localparam real sweep_from_dbm = -40.0;
    localparam real sweep_step_db = 0.5;
    localparam integer sweep_points = 81;
    localparam integer noise_steps = 65536;
    localparam real settle_band_db = 0.1;

    real rfin = 0.0;
    real rfout, quiet_rfout;
    logic band = 1'b0;
    logic [2:0] trim = 3'(code_low);

    swelna_model #(
        .gain_max_low_db(gain_max_low_db),
        .gain_max_high_db(gain_max_high_db),
        .knee_low_code(knee_low_code),
        .knee_high_code(knee_high_code),
        .detune_low_db(detune_low_db),
        .detune_high_db(detune_high_db),
        .nf_low_db(nf_low_db),
        .nf_high_db(nf_high_db),
        .vsat_low_v(vsat_low_v),
        .vsat_high_v(vsat_high_v),
        .tau_rise_ps(tau_rise_ps),
        .tau_fall_ps(tau_fall_ps),
        .step_fs(step_fs),
        .seed(seed)
    ) dut (
        .rfin(rfin),
        .rfout(rfout),
        .band(band),
        .trim(trim)
    );

    // Same parameters and seed with no input, so its output is the noise of dut alone.
    // Tone readings subtract it, which keeps the noise's effect on the tone through the
    // limiter but removes its random part, so a 50 ps window reads to under 0.01 dB.
    swelna_model #(
        .gain_max_low_db(gain_max_low_db),
        .gain_max_high_db(gain_max_high_db),
        .knee_low_code(knee_low_code),
        .knee_high_code(knee_high_code),
        .detune_low_db(detune_low_db),
        .detune_high_db(detune_high_db),
        .nf_low_db(nf_low_db),
        .nf_high_db(nf_high_db),
        .vsat_low_v(vsat_low_v),
        .vsat_high_v(vsat_high_v),
        .tau_rise_ps(tau_rise_ps),
        .tau_fall_ps(tau_fall_ps),
        .step_fs(step_fs),
        .seed(seed)
    ) quiet (
        .rfin(0.0),
        .rfout(quiet_rfout),
        .band(band),
        .trim(trim)
    );

    // one window at each band centre, 6 and 7 whole cycles
    real sine[0:2 * window_steps - 1];
    real cosine[0:2 * window_steps - 1];

    real gain_db[0:15];
    real small_signal_gain[0:1];
    real curve_db[0:sweep_points - 1];
    real envelope_db[];

    function automatic real amplitude_v(input real power_dbm);
        return $sqrt(2.0 * r0_ohm * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
    endfunction

    function automatic real to_db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // every step starts at a step boundary of the model and reads half a step later
    task automatic tone_window(input integer band_index, input real amplitude, output real gain);
        real i_sum, q_sum, tone;
        i_sum = 0.0;
        q_sum = 0.0;
        for (int n = 0; n < window_steps; n++) begin
            rfin = amplitude * sine[band_index * window_steps + n];
            #(half_step_fs);
            tone = rfout - quiet_rfout;
            i_sum += tone * sine[band_index * window_steps + n];
            q_sum += tone * cosine[band_index * window_steps + n];
            #(step_fs - half_step_fs);
        end
        gain = 2.0 * $sqrt(i_sum * i_sum + q_sum * q_sum) / window_steps / amplitude;
    endtask

    task automatic tone_gain(input integer band_index, input real amplitude, input integer windows,
                             output real gain);
        real window_gain;
        gain = 0.0;
        repeat (windows) begin
            tone_window(band_index, amplitude, window_gain);
            gain += window_gain / windows;
        end
    endtask

    task automatic idle(input real time_ps);
        rfin = 0.0;
        repeat ($rtoi($ceil(time_ps * 1.0e3 / step_fs))) #(step_fs);
    endtask

    task automatic code_sweep(input integer band_index);
        real gain;
        for (int code = 0; code < 8; code++) begin
            trim = 3'(code);
            tone_gain(band_index, amplitude_v(tone_dbm), tone_windows, gain);
            gain_db[8 * band_index + code] = to_db(gain);
            $display("gain %0d %0d %.6f", band_index, code, to_db(gain));
        end
    endtask

    // the lowest drive is the small-signal reference of the 1 dB point
    task automatic compression(input integer band_index, input integer code);
        real power_dbm, gain, target_db, p1db_dbm;
        bit found;
        trim = 3'(code);
        for (int point = 0; point < sweep_points; point++) begin
            power_dbm = sweep_from_dbm + sweep_step_db * point;
            tone_gain(band_index, amplitude_v(power_dbm), point == 0 ? tone_windows : 1, gain);
            if (point == 0) small_signal_gain[band_index] = gain;
            curve_db[point] = to_db(gain);
            $display("compression %0d %.3f %.6f %.6f", band_index, power_dbm,
                     power_dbm + curve_db[point], curve_db[point]);
        end

        target_db = curve_db[0] - 1.0;
        found = 0;
        for (int point = 1; point < sweep_points && !found; point++)
            if (curve_db[point] <= target_db) begin
                found = 1;
                p1db_dbm = sweep_from_dbm + sweep_step_db * (point - 1
                         + (curve_db[point - 1] - target_db) / (curve_db[point - 1] - curve_db[point]));
            end
        if (found) $display("p1db %0d %.6f", band_index, p1db_dbm);
        else $display("p1db %0d none", band_index);
    endtask

    // output variance with no input, against the noise of a 290 K source
    task automatic noise_figure(input integer band_index, input integer code);
        real sum, square_sum, variance, gain;
        trim = 3'(code);
        rfin = 0.0;
        sum = 0.0;
        square_sum = 0.0;
        repeat (noise_steps) begin
            #(half_step_fs);
            sum += rfout;
            square_sum += rfout * rfout;
            #(step_fs - half_step_fs);
        end
        variance = square_sum / noise_steps - (sum / noise_steps) ** 2;
        gain = small_signal_gain[band_index];
        $display("nf %0d %.6f", band_index,
                 10.0 * $log10(1.0 + variance / (gain * gain * kt0_w_per_hz * bandwidth_hz * r0_ohm)));
    endtask

    // band and code step together at a window boundary, then the tone read window by
    // window until three time constants past the expected crossing of the 0.1 dB band,
    // and the state left to settle for 10 time constants in all
    task automatic band_step(input integer to_band, input integer code, input real tau_ps,
                             input real step_db);
        integer windows;
        real gain, crossing;
        crossing = step_db < 0.0 ? -step_db : step_db;
        if (crossing < settle_band_db) crossing = settle_band_db;
        windows = $rtoi($ceil(tau_ps * ($ln(crossing / settle_band_db) + 3.0) * 1.0e3 / window_fs)) + 2;
        envelope_db = new[windows];

        // nonblocking, so that both instances take their state step with the old band
        band <= to_band[0];
        trim <= 3'(code);
        foreach (envelope_db[window]) begin
            tone_window(to_band, amplitude_v(tone_dbm), gain);
            envelope_db[window] = to_db(gain);
        end
        if (windows * window_fs < 10.0e3 * tau_ps)
            idle(10.0 * tau_ps - windows * window_fs * 1.0e-3);
    endtask

    // the settling time runs to where the last window outside the band would cross it,
    // interpolated towards the next window
    task automatic report_settling(input string name, input real final_db);
        real deviation[];
        integer last;
        deviation = new[envelope_db.size()];
        last = -1;
        foreach (envelope_db[window]) begin
            $display("envelope %s %.6f %.6f", name, (window + 0.5) * window_fs * 1.0e-6, envelope_db[window]);
            deviation[window] = envelope_db[window] - final_db;
            if (deviation[window] < 0.0) deviation[window] = -deviation[window];
            if (deviation[window] > settle_band_db) last = window;
        end
        if (last == envelope_db.size() - 1)
            $display("settle %s none", name);
        else if (last < 0)
            $display("settle %s %.6f", name, 0.0);
        else
            $display("settle %s %.6f", name,
                     (last + 0.5 + (deviation[last] - settle_band_db) / (deviation[last] - deviation[last + 1]))
                     * window_fs * 1.0e-6);
    endtask

    initial begin
        if (window_fs % step_fs != 0) begin
            $display("error: step_fs %0d does not divide the 50 ps window", step_fs);
            $finish(0);
        end

        // Icarus keeps the default of a parameter whose -P value it cannot read, so every
        // value is echoed for the caller to compare
        $display("parameter gain_max_low_db %.12e", gain_max_low_db);
        $display("parameter gain_max_high_db %.12e", gain_max_high_db);
        $display("parameter knee_low_code %.12e", knee_low_code);
        $display("parameter knee_high_code %.12e", knee_high_code);
        $display("parameter detune_low_db %.12e", detune_low_db);
        $display("parameter detune_high_db %.12e", detune_high_db);
        $display("parameter nf_low_db %.12e", nf_low_db);
        $display("parameter nf_high_db %.12e", nf_high_db);
        $display("parameter vsat_low_v %.12e", vsat_low_v);
        $display("parameter vsat_high_v %.12e", vsat_high_v);
        $display("parameter tau_rise_ps %.12e", tau_rise_ps);
        $display("parameter tau_fall_ps %.12e", tau_fall_ps);
        $display("parameter step_fs %0d", step_fs);
        $display("parameter seed %0d", seed);
        $display("parameter code_low %0d", code_low);
        $display("parameter code_high %0d", code_high);

        for (int n = 0; n < window_steps; n++) begin
            sine[n] = $sin(two_pi * centre_low_hz * n * step_s);
            cosine[n] = $cos(two_pi * centre_low_hz * n * step_s);
            sine[window_steps + n] = $sin(two_pi * centre_high_hz * n * step_s);
            cosine[window_steps + n] = $cos(two_pi * centre_high_hz * n * step_s);
        end

        // 120 GHz band, state settled from the start
        code_sweep(0);
        compression(0, code_low);
        noise_figure(0, code_low);

        // 140 GHz band
        band = 1'b1;
        idle(10.0 * tau_rise_ps);
        code_sweep(1);
        compression(1, code_high);
        noise_figure(1, code_high);

        // band steps, starting settled in the 140 GHz band at code_high
        band_step(0, code_low, tau_fall_ps, gain_db[code_low] - gain_db[8 + code_low] + detune_high_db);
        report_settling("fall", gain_db[code_low]);
        band_step(1, code_high, tau_rise_ps, gain_db[8 + code_high] - gain_db[code_high] + detune_low_db);
        report_settling("rise", gain_db[8 + code_high]);

        $display("done");
        $finish(0);
    end

endmodule
