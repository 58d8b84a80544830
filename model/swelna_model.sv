`timescale 1fs/1fs

module swelna_model #(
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
    parameter integer seed = 1
) (
    input real rfin,
    output real rfout,
    input logic band,
    input logic [2:0] trim
);

    localparam real code_offset = 4.0;
    localparam real boltzmann = 1.380649e-23;
    localparam real t0_k = 290.0;
    localparam real r0_ohm = 50.0;
    localparam real two_pi = 6.283185307179586;
    localparam real step_s = step_fs * 1.0e-15;
    localparam real bandwidth_hz = 1.0 / (2.0 * step_s);
    localparam real rise_factor = 1.0 - $exp(-step_fs * 1.0e-3 / tau_rise_ps);
    localparam real fall_factor = 1.0 - $exp(-step_fs * 1.0e-3 / tau_fall_ps);

    function automatic real law_db(input real gain_max_db, input real knee_code, input real code);
        return gain_max_db + 40.0 * $log10((code_offset + code) / (code_offset + code + knee_code));
    endfunction

    // band state s: 0 is the 120 GHz tuning, 1 the 140 GHz tuning. The signal sits at the
    // centre that the band pin selects, so a tuning that lags the pin loses its detune.
    real state;
    real gain_db, nf_db, vsat_v, gain, sigma_v;

    assign gain_db = (1.0 - state) * (law_db(gain_max_low_db, knee_low_code, trim) - (band ? detune_low_db : 0.0))
                   + state * (law_db(gain_max_high_db, knee_high_code, trim) - (band ? 0.0 : detune_high_db));
    assign nf_db = (1.0 - state) * nf_low_db + state * nf_high_db;
    assign vsat_v = (1.0 - state) * vsat_low_v + state * vsat_high_v;
    assign gain = 10.0 ** (gain_db / 20.0);
    assign sigma_v = $sqrt(boltzmann * t0_k * (10.0 ** (nf_db / 10.0) - 1.0) * bandwidth_hz * r0_ohm);

    // input-referred noise, Box-Muller on pairs of uniform samples
    integer seed_state;
    real noise_v, radius, angle, spare;
    bit have_spare;

    initial begin
        state = 0.0;
        seed_state = seed;
        noise_v = 0.0;
        have_spare = 0;
    end

    function automatic real uniform();
        return ($unsigned($random(seed_state)) + 1.0) / 4294967296.0;
    endfunction

    always #(step_fs) begin
        // snap to the end value so that a settled state no longer wakes the gain update
        if (band && state != 1.0)
            state = (1.0 - state < 1.0e-12) ? 1.0 : state + (1.0 - state) * rise_factor;
        else if (!band && state != 0.0)
            state = (state < 1.0e-12) ? 0.0 : state - state * fall_factor;

        if (have_spare) begin
            noise_v = sigma_v * spare;
        end else begin
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle = two_pi * uniform();
            noise_v = sigma_v * radius * $cos(angle);
            spare = radius * $sin(angle);
        end
        have_spare = !have_spare;
    end

    assign rfout = vsat_v * $tanh(gain * (rfin + noise_v) / vsat_v);

endmodule
