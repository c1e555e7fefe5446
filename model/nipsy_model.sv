// NIPSY core model

`timescale 1ps/1fs

`ifndef NIPSY_PARAMS
`define NIPSY_PARAMS "params_tt.svh"
`endif

module nipsy_model #(
    parameter int SEED = 1
) (
    input  logic       ref_in,
    input  logic       enable,
    input  logic [3:0] band,
    input  logic [5:0] trim,
    input  logic [5:0] sampler_trim,
    input  logic [6:0] preset,
    input  logic [1:0] ratio,
    input  logic       swallow,
    input  logic [1:0] delay_select,
    input  logic       suppress,
    input  logic       loop_hold,
    output logic       early,
    output logic       ref_first,
    output logic       in_window,
    output logic       above_preset,
    output logic       div_clk
);

`include `NIPSY_PARAMS

    // Settings a testbench may change
    real temp_c           = NOMINAL_TEMP_C;
    real ring_scale       = 1.0;
    real pfd_extra_ps     = 0.0;
    real sampler_extra_ps = 0.0;
    real start_phase_ps   = 0.0;
    int  divider_phase    = 0;
    int  release_cycles   = 0;
    int  counter_state    = 0;
    int  drop_windows     = 0;

    // Replaced-edge slope and vctrl's lag, exact unless set
    real carry            = 0.0;
    real lag_share        = 1.0;

    // The core's replaced-edge curve from a reference sweep, used in place of carry once given: the new
    // edge's phase from the reference (ps) at each offset of the reference from the ring's own edge (ps),
    // the offsets rising
    real curve_offset_ps [];
    real curve_phase_ps  [];

    // Ring rate as fa + fb (v - v0) + fc (v - v0)^2 in place of the band table, once ring_fitted is set
    bit  ring_fitted       = 1'b0;
    real ring_fa_hz        = 3.0e9;
    real ring_fb_hz_per_v  = 0.0;
    real ring_fc_hz_per_v2 = 0.0;
    real ring_v0           = V_MID;

    // State a testbench may read
    real vctrl            = V_MID;
    real period_ps        = 1.0e12 / band_centre_hz(8);
    real error_ps         = 0.0;
    real edge_error_ps    = 0.0;
    int  windows          = 0;
    bit  replaced         = 1'b0;

    integer seed = SEED;
    real    ref_rise = -1.0e12;
    real    anchor, last_update;
    real    correction = 0.0;
    int     swallows = 0;
    int     delay_now, first_extra;
    event   vctrl_moved;

    function automatic int modulus(input logic [1:0] code);
        return code == 2'd0 ? 8 : code == 2'd1 ? 9 : 10;
    endfunction

    function automatic real ladder_v(input logic [6:0] code);
        return LADDER_ZERO_V + LADDER_STEP_V * code;
    endfunction

    function automatic real ring_hz(input logic [3:0] code, input real v);
        real drift, centre, gain, span;
        if (ring_fitted)
            return ring_fa_hz + ring_fb_hz_per_v * (v - ring_v0) + ring_fc_hz_per_v2 * (v - ring_v0) * (v - ring_v0);
        drift  = 1.0 + RING_TC_PER_K * (temp_c - NOMINAL_TEMP_C);
        centre = band_centre_hz(code) * ring_scale / drift;
        gain   = band_kv_hz_per_v(code) * ring_scale / drift;
        span   = v < V_MID ? TUNING_SPAN_LOW : TUNING_SPAN_HIGH;
        return centre * (1.0 + span * $tanh(gain * (v - V_MID) / (centre * span)));
    endfunction

    // The curve's phase at an offset, straight between its points and along its end segments beyond them
    function automatic real curve_phase_at(input real offset);
        int k;
        k = 1;
        while (k < curve_offset_ps.size() - 1 && offset > curve_offset_ps[k])
            k++;
        return curve_phase_ps[k - 1] + (curve_phase_ps[k] - curve_phase_ps[k - 1])
               * (offset - curve_offset_ps[k - 1]) / (curve_offset_ps[k] - curve_offset_ps[k - 1]);
    endfunction

    // Where the replaced edge lies from the reference for a PFD error e (the reference -e from the ring's
    // own edge): -carry e, or the curve's phase less its phase at zero offset
    function automatic real replaced_shift(input real e);
        if (curve_offset_ps.size() < 2)
            return -carry * e;
        return curve_phase_at(-e) - curve_phase_at(0.0);
    endfunction

    // Loop gain at a band and vctrl: the pump's vctrl a ps times N times the ring period's slope in ps a volt
    function automatic real loop_gain(input logic [3:0] code, input real v, input logic [1:0] ratio_code);
        real f, slope;
        f     = ring_hz(code, v);
        slope = (ring_hz(code, v + 1.0e-4) - ring_hz(code, v - 1.0e-4)) / 2.0e-4;
        return PUMP_V_PER_PS * 3 * modulus(ratio_code) * 1.0e12 * slope / (f * f);
    endfunction

    function automatic real pfd_offset_ps(input logic [1:0] code);
        return code == 2'd0 ? PFD_OFFSET_24_PS : code == 2'd1 ? PFD_OFFSET_27_PS : PFD_OFFSET_30_PS;
    endfunction

    // Free-running error at a band and ladder code, as a share of N times the reference
    function automatic real free_running_error(input logic [3:0] code, input logic [6:0] ladder, input logic [1:0] ratio_code);
        return ring_hz(code, ladder_v(ladder)) * REF_PERIOD_PS * 1.0e-12 / (3 * modulus(ratio_code)) - 1.0;
    endfunction

    // Lock point of the PFD and pump, trim included
    function automatic real lock_offset_ps();
        return pfd_offset_ps(ratio) + pfd_extra_ps + TRIM_STEP_PS * $signed(trim);
    endfunction

    always @(posedge ref_in)
        ref_rise = $realtime;

    always @(posedge swallow)
        if (enable === 1'b1)
            swallows++;

    always @(preset, loop_hold, vctrl_moved)
        above_preset = loop_hold === 1'b0 && !$isunknown(preset) && vctrl > ladder_v(preset) + COMPARATOR_OFFSET_V;

    // Relax vctrl towards the ladder tap while the loop is held
    task automatic settle_hold();
        if (loop_hold !== 1'b0 && !$isunknown(preset))
            vctrl = ladder_v(preset) + (vctrl - ladder_v(preset)) * $exp(-($realtime - last_update) / LADDER_TAU_PS);
        last_update = $realtime;
        ->vctrl_moved;
    endtask

    // Start the ring at a chosen phase against the next reference edge
    task automatic start_ring();
        real next_ref;
        settle_hold();
        next_ref = ref_rise + REF_PERIOD_PS;
        while (next_ref < $realtime)
            next_ref += REF_PERIOD_PS;
        anchor      = next_ref + start_phase_ps;
        delay_now   = $isunknown(delay_select) ? 0 : delay_select;
        swallows    = 0;
        first_extra = 3 * counter_state + divider_phase + release_cycles;
        correction  = 0.0;
    endtask

    // One count cycle
    task automatic count_cycle();
        int  edges;
        real t_window, t_open, t_close, rise_at_open, t_out, t_ref, e, x, previous;
        bit  high_at_open, blocked, rose, caught;

        // Run the ring on the last correction's share that has reached it
        settle_hold();
        period_ps = 1.0e12 / ring_hz(band, vctrl - (1.0 - lag_share) * correction);
        edges     = 3 * modulus(ratio) + first_extra + (delay_select - delay_now) - 3 * swallows;
        delay_now   = delay_select;
        swallows    = 0;
        first_extra = 0;
        t_window = anchor + edges * period_ps;
        t_open   = t_window - period_ps / 4.0;
        t_close  = t_window + period_ps / 4.0;

        #(t_window - 4.0 * period_ps - $realtime) div_clk = 1'b1;
        #(3.0 * period_ps) div_clk = 1'b0;

        #(t_open - $realtime);
        blocked      = suppress === 1'b1;
        high_at_open = ref_in === 1'b1;
        rise_at_open = ref_rise;

        // Wait out the PFD's arm, two ring cycles before to four after the ring's edge
        #(t_window + 4.0 * period_ps - $realtime);
        rose   = ref_rise != rise_at_open;
        caught = rose && ref_rise <= t_close;

        // Replace the edge inside the window, clamp it to the window's edge outside.
        // The replaced edge lies carry times the reference's lead on the ring's own edge beyond the
        // reference, or where the core's replaced-edge curve puts it, so part of the error reaches the
        // next cycle.
        if (blocked)
            t_out = t_window;
        else if (high_at_open)
            t_out = t_open;
        else if (caught)
            t_out = ref_rise + replaced_shift(t_window - ref_rise);
        else
            t_out = t_close;
        replaced = !blocked && caught;

        // PFD error. A reference already high when arm rises counts from arm's rise, and a missing one
        // gives DN until arm falls.
        if (rose)
            t_ref = ref_rise;
        else if (high_at_open)
            t_ref = rise_at_open > t_window - 2.0 * period_ps ? rise_at_open : t_window - 2.0 * period_ps;
        else
            t_ref = t_window + 4.0 * period_ps;
        e = t_window - t_ref;
        error_ps      = e;
        edge_error_ps = e + MUX_PATH_PS;

        // Compare the mux output edge with the reference through the sampler's clock path
        x = t_out - t_ref + (replaced ? 0.0 : MUX_PATH_PS) + SAMPLER_SKEW_PS + sampler_extra_ps
            - SAMPLER_STEP_PS * sampler_trim + SAMPLER_NOISE_PS * $dist_normal(seed, 0, 1000) / 1000.0;

        early     = x < 0.0;
        ref_first = e > 0.0;
        in_window = caught;
        if (drop_windows > 0) begin
            in_window = 1'b0;
            drop_windows--;
        end

        // Pump correction once released
        correction = 0.0;
        if (loop_hold === 1'b0) begin
            previous = vctrl;
            vctrl  = vctrl + PUMP_V_PER_PS * (e - lock_offset_ps());
            if (vctrl < VCTRL_MIN) vctrl = VCTRL_MIN;
            if (vctrl > VCTRL_MAX) vctrl = VCTRL_MAX;
            correction = vctrl - previous;
            ->vctrl_moved;
        end

        anchor = t_out;
        windows++;
    endtask

    initial begin
        div_clk      = 1'b0;
        early        = 1'b0;
        ref_first    = 1'b0;
        in_window    = 1'b0;
        above_preset = 1'b0;
        last_update  = 0.0;
        forever begin
            wait (enable === 1'b1);
            start_ring();
            while (enable === 1'b1)
                count_cycle();
            div_clk   = 1'b0;
            in_window = 1'b0;
            ref_first = 1'b0;
            early     = 1'b0;
        end
    end

endmodule
