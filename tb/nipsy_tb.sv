// NIPSY controller and core model testbench

`timescale 1ps/1fs

module nipsy_tb;

    localparam real LOCK_LIMIT_US  = 3.0;
    localparam real CODE_ERROR_PCT = 0.25;
    localparam real STORED_PCT     = 0.5;
    localparam real EDGE_ERROR_PS  = 2.0;
    localparam int  HOLD_CYCLES    = 300;
    localparam int  PUMP_HOLD      = 64;
    localparam real TRIM_MARGIN_PS = 5.0;
    // Lock point before trim that the ff loop held (26.65 ps, rounded up), tried either way
    localparam real FF_OFFSET_PS   = 27.0;

    logic       ref_in = 1'b0;
    logic       reset_n = 1'b0;
    logic       enable = 1'b0;
    logic [1:0] ratio = 2'd2;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;

    wire  [7:0] reg_rdata;
    wire        locked, cal_fail;
    wire  [3:0] band;
    wire  [5:0] trim, sampler_trim;
    wire  [6:0] preset;
    wire  [1:0] core_ratio, delay_select;
    wire        swallow, suppress, loop_hold;
    wire        early, ref_first, in_window, above_preset, div_clk;

    nipsy_ctrl ctrl (
        .ref_in, .reset_n, .enable, .ratio,
        .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .locked, .cal_fail,
        .band, .trim, .sampler_trim, .preset, .core_ratio, .swallow, .delay_select, .suppress, .loop_hold,
        .early, .ref_first, .in_window, .above_preset, .div_clk
    );

    nipsy_model #(.SEED(11)) core (
        .ref_in, .enable,
        .band, .trim, .sampler_trim, .preset, .ratio(core_ratio), .swallow, .delay_select, .suppress, .loop_hold,
        .early, .ref_first, .in_window, .above_preset, .div_clk
    );

    // Reference, 100 MHz, with a one-off phase step
    real ref_step_ps = 0.0;

    initial forever begin
        ref_in = 1'b1;
        #5000.0;
        ref_in = 1'b0;
        #(5000.0 + ref_step_ps);
        ref_step_ps = 0.0;
    end

    // Bookkeeping
    string case_name;
    int    failures   = 0;
    int    checks     = 0;
    int    lock_drops = 0;

    logic locked_before = 1'b0;

    always @(locked) begin
        if (locked_before === 1'b1 && locked === 1'b0)
            lock_drops++;
        locked_before = locked;
    end

    // Count the reference cycles from enable's rise to the pump's first release
    int  held_cycles  = 0;
    bit  released     = 1'b0;

    always @(posedge ref_in)
        if (enable !== 1'b1) begin
            held_cycles = 0;
            released    = 1'b0;
        end else if (!released) begin
            if (loop_hold === 1'b1)
                held_cycles++;
            else
                released = 1'b1;
        end

    // Print the sequencer's steps with +trace, and each alignment cycle with +trace_align
    bit trace       = $test$plusargs("trace");
    bit trace_align = $test$plusargs("trace_align");

    always @(posedge ref_in)
        if (trace_align && ctrl.state_code == 4'd5)
            $display("%10.3f us  align  in_window %b ref_first %b delay %0d swallow %b error %.1f ps period %.2f ps",
                     $realtime / 1.0e6, in_window, ref_first, delay_select, swallow, core.error_ps, core.period_ps);

    always @(ctrl.state_code)
        if (trace)
            $display("%10.3f us  state %0d  locked %b  band %0d preset %0d trim %0d strim %0d delay %0d vctrl %.4f error %.1f ps",
                     $realtime / 1.0e6, ctrl.state_code, locked, band, preset, $signed(trim), sampler_trim, delay_select,
                     core.vctrl, core.error_ps);

    function automatic int ratio_n(input logic [1:0] code);
        return code == 2'd0 ? 24 : code == 2'd1 ? 27 : 30;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok)
            $display("pass %s: %s", case_name, what);
        else begin
            failures++;
            $display("FAIL %s: %s", case_name, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_in);
    endtask

    task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
        @(negedge ref_in);
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_in);
        reg_write = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] addr, output logic [7:0] data);
        @(negedge ref_in);
        reg_addr = addr;
        @(posedge ref_in);
        #1.0;
        data = reg_rdata;
    endtask

    function automatic real now_us();
        return $realtime / 1.0e6;
    endfunction

    task automatic power_up();
        reset_n = 1'b0;
        enable  = 1'b0;
        cycles(4);
        reset_n = 1'b1;
        cycles(4);
    endtask

    // Wait for locked, from now, up to a limit; the time is in us, or -1 on a miss
    task automatic wait_locked(input real limit_us, output real took_us);
        real start;
        start = $realtime;
        while (!locked && $realtime - start < limit_us * 1.0e6)
            @(posedge ref_in);
        took_us = locked ? ($realtime - start) / 1.0e6 : -1.0;
    endtask

    // Wait for locked to fall and rise again after a change made just before the call
    task automatic wait_relock(input real limit_us, output real took_us);
        real start;
        start = $realtime;
        while (locked && $realtime - start < 1.0e5)
            @(posedge ref_in);
        while (!locked && $realtime - start < limit_us * 1.0e6)
            @(posedge ref_in);
        took_us = locked ? ($realtime - start) / 1.0e6 : -1.0;
    endtask

    task automatic wait_tracking(input real limit_us, output bit ok);
        logic [7:0] status;
        real start;
        start = $realtime;
        ok = 1'b0;
        while (!ok && $realtime - start < limit_us * 1.0e6) begin
            read_reg(4'd0, status);
            ok = status[3];
            cycles(16);
        end
    endtask

    task automatic wait_cal_fail(input real limit_us, output bit ok);
        real start;
        start = $realtime;
        while (!cal_fail && $realtime - start < limit_us * 1.0e6)
            @(posedge ref_in);
        ok = cal_fail;
    endtask

    task automatic read_codes(input logic [1:0] r, output logic [3:0] code_band, output logic [6:0] code_preset,
                              output logic [5:0] code_trim, output logic [5:0] code_strim);
        logic [7:0] data;
        read_reg(4'd4 + 4'(r) * 4'd4, data);
        code_band = data[3:0];
        read_reg(4'd5 + 4'(r) * 4'd4, data);
        code_preset = data[6:0];
        read_reg(4'd6 + 4'(r) * 4'd4, data);
        code_trim = data[5:0];
        read_reg(4'd7 + 4'(r) * 4'd4, data);
        code_strim = data[5:0];
    endtask

    task automatic comparisons(output int count);
        logic [7:0] data;
        read_reg(4'd3, data);
        count = data;
    endtask

    // Stored band and preset of a ratio, free-running error in %
    task automatic stored_error(input logic [1:0] r, output real error_pct);
        logic [3:0] code_band;
        logic [6:0] code_preset;
        logic [5:0] code_trim, code_strim;
        read_codes(r, code_band, code_preset, code_trim, code_strim);
        error_pct = 100.0 * core.free_running_error(code_band, code_preset, r);
        $display("  N = %0d: band %0d preset %0d trim %0d sampler trim %0d, free-running error %.3f %%",
                 ratio_n(r), code_band, code_preset, $signed(code_trim), code_strim, error_pct);
    endtask

    task automatic mean_edge_error(input int count, output real mean_ps);
        real sum;
        sum = 0.0;
        repeat (count) begin
            @(posedge ref_in);
            sum += core.edge_error_ps;
        end
        mean_ps = sum / count;
    endtask

    task automatic hold_check(input int count, input string what);
        int drops;
        drops = lock_drops;
        cycles(count);
        check(locked && lock_drops == drops, $sformatf("%s holds lock for %0d cycles", what, count));
    endtask

    function automatic string cause_name(input logic [2:0] code);
        case (code)
            3'd1:    return "band search";
            3'd2:    return "preset search";
            3'd3:    return "sampler zeroing";
            3'd4:    return "offset trim";
            3'd5:    return "window alignment";
            default: return "unknown cause";
        endcase
    endfunction

    // Cold start at one ratio through the searches, lock and calibration
    task automatic cold_start(input logic [1:0] r, output bit ok);
        real took, edge_ps, error_pct;
        bit  tracking;
        int  drops;
        logic [7:0] valid, cause;
        logic [3:0] code_band;
        logic [6:0] code_preset;
        logic [5:0] code_trim, code_strim;

        power_up();
        ratio  = r;
        cycles(3);
        enable = 1'b1;
        $display("%s: cold start at N = %0d, %.0f C", case_name, ratio_n(r), core.temp_c);
        wait_locked(1000.0, took);
        check(took >= 0.0, $sformatf("cold start at N = %0d locks (%.1f us)", ratio_n(r), took));

        // Name the search that raised cal_fail, since the stored codes then keep their reset values
        if (cal_fail) begin
            read_reg(4'd2, cause);
            $display("  cal_fail raised by the %s while searching N = %0d, band %0d preset %0d",
                     cause_name(cause[2:0]), ratio_n(ctrl.searching), band, preset);
        end
        drops = lock_drops;
        wait_tracking(800.0, tracking);
        check(tracking && lock_drops == drops && !cal_fail,
              $sformatf("calibration at N = %0d ends with lock held throughout (at %.1f us)", ratio_n(r), now_us()));
        read_reg(4'd1, valid);
        check(valid[2:0] == 3'b111 && valid[3 + r], $sformatf("codes stored for every ratio, trims for N = %0d", ratio_n(r)));
        for (int q = 0; q < 3; q++) begin
            stored_error(2'(q), error_pct);
            check(error_pct <= CODE_ERROR_PCT && error_pct >= -CODE_ERROR_PCT,
                  $sformatf("stored codes of N = %0d within %.2f %%", ratio_n(2'(q)), CODE_ERROR_PCT));
        end
        read_codes(r, code_band, code_preset, code_trim, code_strim);
        check(code_trim != 6'b011111 && code_trim != 6'b100000 && code_strim != 6'd0 && code_strim != 6'd63,
              "trims clear of their end codes");
        mean_edge_error(64, edge_ps);
        check(edge_ps <= EDGE_ERROR_PS && edge_ps >= -EDGE_ERROR_PS,
              $sformatf("ring edge within %.1f ps of the reference after calibration (%.2f ps)", EDGE_ERROR_PS, edge_ps));
        ok = took >= 0.0 && tracking && !cal_fail;
    endtask

    // Cases

    task automatic case_cold(input logic [1:0] r);
        bit ok;
        cold_start(r, ok);
        hold_check(HOLD_CYCLES, "tracking");
    endtask

    task automatic case_lock_times();
        bit  ok, held;
        real took, worst_start, worst_change;
        int  searches_before, searches_after, locked_ratios, cold_hold, shortest_hold, change_hold;
        logic [1:0] from;
        logic [1:0] order [6] = '{2'd0, 2'd1, 2'd2, 2'd1, 2'd0, 2'd2};

        cold_start(2'd2, ok);
        cold_hold     = released ? held_cycles : -1;
        shortest_hold = 1 << 30;
        worst_start   = 0.0;
        worst_change  = 0.0;
        locked_ratios = 0;
        comparisons(searches_before);

        // Start from stored codes at each ratio
        for (int q = 0; q < 3; q++) begin
            enable = 1'b0;
            cycles(100);
            ratio = 2'(q);
            cycles(4);
            enable = 1'b1;
            wait_locked(20.0, took);
            check(took >= 0.0 && took <= LOCK_LIMIT_US,
                  $sformatf("start from stored codes at N = %0d locks within %.0f us (%.2f us)", ratio_n(2'(q)), LOCK_LIMIT_US, took));
            if (took > worst_start || took < 0.0)
                worst_start = took < 0.0 ? 1.0e3 : took;
            if (!released || held_cycles < shortest_hold)
                shortest_hold = released ? held_cycles : -1;
            held = locked;
            hold_check(HOLD_CYCLES, $sformatf("N = %0d after start", ratio_n(2'(q))));
            if (held && locked)
                locked_ratios++;
        end

        // Every ratio change, both ways
        from = ratio;
        for (int k = 0; k < 6; k++) begin
            ratio = order[k];
            wait_relock(20.0, took);
            check(took >= 0.0 && took <= LOCK_LIMIT_US,
                  $sformatf("change N = %0d to %0d relocks within %.0f us (%.2f us)", ratio_n(from), ratio_n(order[k]),
                            LOCK_LIMIT_US, took));
            if (took > worst_change || took < 0.0)
                worst_change = took < 0.0 ? 1.0e3 : took;
            hold_check(HOLD_CYCLES, $sformatf("N = %0d after a change", ratio_n(order[k])));
            from = order[k];
        end

        // Change the ratio during the hold after enable, which must not cut it short
        enable = 1'b0;
        cycles(100);
        enable = 1'b1;
        cycles(8);
        ratio = 2'd1;
        wait_locked(20.0, took);
        check(took >= 0.0 && took <= LOCK_LIMIT_US,
              $sformatf("change to N = 27 eight cycles after enable locks within %.0f us (%.2f us)", LOCK_LIMIT_US, took));
        change_hold = released ? held_cycles : -1;
        comparisons(searches_after);
        check(searches_after == searches_before, "starts and ratio changes run no search");
        check(cold_hold >= PUMP_HOLD && shortest_hold >= PUMP_HOLD && change_hold >= PUMP_HOLD,
              $sformatf("pump held %0d cycles or more after enable, %0d at the cold start, %0d at the shortest start from stored codes and %0d with the ratio changed during the hold",
                        PUMP_HOLD, cold_hold, shortest_hold, change_hold));

        $display("ratios_locked = %0d", locked_ratios);
        $display("lock_time_start_us = %.3f", worst_start);
        $display("lock_time_change_us = %.3f", worst_change);
    endtask

    // Alignment from each divider phase with a fast and a slow counter release
    task automatic case_align_phases();
        bit  ok;
        real took;
        cold_start(2'd2, ok);
        for (int q = 0; q < 3; q++)
            for (int phase = 0; phase < 3; phase++)
                for (int slow = 0; slow < 2; slow++) begin
                    enable = 1'b0;
                    cycles(100);
                    ratio = 2'(q);
                    core.divider_phase  = phase;
                    core.release_cycles = slow;
                    cycles(4);
                    enable = 1'b1;
                    wait_locked(20.0, took);
                    check(took >= 0.0 && took <= LOCK_LIMIT_US,
                          $sformatf("N = %0d, divider phase %0d, %s release locks in %.2f us", ratio_n(2'(q)), phase,
                                    slow ? "slow" : "fast", took));
                    hold_check(100, "aligned loop");
                end
    endtask

    // Starting phase over one ring period, at every counter state
    task automatic case_phase_sweep();
        bit  ok;
        real took, period, worst;
        int  misses;
        cold_start(2'd2, ok);
        for (int q = 0; q < 3; q++) begin
            worst  = 0.0;
            misses = 0;
            for (int state = 0; state < 8; state++)
                for (int step = 0; step < 12; step++) begin
                    enable = 1'b0;
                    cycles(100);
                    ratio = 2'(q);
                    period = 1.0e4 / ratio_n(2'(q));
                    core.counter_state  = state;
                    core.start_phase_ps = period * step / 12.0;
                    cycles(4);
                    enable = 1'b1;
                    wait_locked(20.0, took);
                    if (took < 0.0 || took > LOCK_LIMIT_US) begin
                        misses++;
                        $display("  N = %0d, counter state %0d, start phase %.1f ps: %.2f us", ratio_n(2'(q)), state,
                                 core.start_phase_ps, took);
                    end
                    if (took < 0.0 || took > worst)
                        worst = took < 0.0 ? 1.0e3 : took;
                end
            check(misses == 0, $sformatf("N = %0d locks from 96 starting phases within %.0f us (worst %.2f us)",
                                         ratio_n(2'(q)), LOCK_LIMIT_US, worst));
        end
    endtask

    // Stored preset 1.2 % fast: alignment times out and the preset search lands within 0.25 %
    task automatic case_preset_error();
        bit  ok;
        real took, error_pct;
        int  searches_before, searches_after;
        logic [3:0] code_band;
        logic [6:0] code_preset, wrong;
        logic [5:0] code_trim, code_strim;

        cold_start(2'd2, ok);
        enable = 1'b0;
        cycles(10);
        read_codes(2'd2, code_band, code_preset, code_trim, code_strim);
        wrong = code_preset;
        while (wrong < 7'd127 && core.free_running_error(code_band, wrong, 2'd2) < 0.012)
            wrong++;
        write_reg(4'd13, {1'b0, wrong});
        error_pct = 100.0 * core.free_running_error(code_band, wrong, 2'd2);
        $display("%s: stored preset moved from %0d to %0d, %.2f %% fast", case_name, code_preset, wrong, error_pct);
        check(error_pct >= 1.15 && error_pct <= 1.35, "preset error set near 1.2 %");
        comparisons(searches_before);
        cycles(100);
        enable = 1'b1;
        wait_locked(200.0, took);
        check(took >= 0.0 && !cal_fail, $sformatf("relocks after a search (%.1f us)", took));
        comparisons(searches_after);
        check(searches_after > searches_before, $sformatf("preset searched again (%0d comparisons)", searches_after - searches_before));
        stored_error(2'd2, error_pct);
        check(error_pct <= CODE_ERROR_PCT && error_pct >= -CODE_ERROR_PCT,
              $sformatf("preset lands within %.2f %%", CODE_ERROR_PCT));
        hold_check(HOLD_CYCLES, "relocked loop");
    endtask

    // Ring too slow in every band at N = 30
    task automatic case_too_slow();
        bit ok, flagged;
        real took;
        logic [7:0] cause;
        power_up();
        core.ring_scale = 0.75;
        ratio = 2'd2;
        cycles(3);
        enable = 1'b1;
        wait_cal_fail(1000.0, ok);
        check(ok, $sformatf("cal_fail raised (%.1f us)", now_us()));
        read_reg(4'd2, cause);
        check(cause == 8'd1, $sformatf("the band search is the cause (%0d)", cause));
        check(loop_hold && !locked, "loop held in reset");
        cycles(2000);
        check(cal_fail && loop_hold && !locked && lock_drops == 0, "flag and hold persist");
        flagged = ok && cause == 8'd1 && cal_fail && loop_hold && !locked;
        $display("cal_fail_flagged = %0d", flagged);
    endtask

    // Trim reach in ps toward a later or an earlier lock point, from the trim step's sign
    function automatic real trim_reach_ps(input bit later);
        return ((later == (core.TRIM_STEP_PS < 0.0)) ? 31.0 : 32.0) * magnitude(core.TRIM_STEP_PS);
    endfunction

    // Pump offset beyond the trim's reach
    task automatic case_trim_range();
        bit  ok;
        real lock_ps;
        logic [7:0] cause;
        power_up();
        lock_ps = trim_reach_ps(1'b1) + TRIM_MARGIN_PS;
        core.pfd_extra_ps = lock_ps - core.PFD_OFFSET_30_PS;
        $display("%s: lock point %.2f ps late before trim, %.1f ps past the trim's reach", case_name, lock_ps,
                 TRIM_MARGIN_PS);
        ratio = 2'd2;
        cycles(3);
        enable = 1'b1;
        wait_cal_fail(1500.0, ok);
        check(ok, $sformatf("cal_fail raised (%.1f us)", now_us()));
        read_reg(4'd2, cause);
        check(cause == 8'd4, $sformatf("the offset trim is the cause (%0d)", cause));
        // The offset moves the lock point later, so the trim runs to the end that moves it earlier
        if (core.TRIM_STEP_PS < 0.0)
            check(trim == 6'b011111, $sformatf("trim pinned at +31 (%0d)", $signed(trim)));
        else
            check(trim == 6'b100000, $sformatf("trim pinned at -32 (%0d)", $signed(trim)));
        cycles(100);
        check(cal_fail && loop_hold && !locked, "loop held in reset");
    endtask

    // The ff loop's offset either way, which the trim must reach inside its code range
    task automatic case_trim_reach();
        real signs [2] = '{1.0, -1.0};
        bit  ok;
        real lock_ps, expected;
        logic [3:0] code_band;
        logic [6:0] code_preset;
        logic [5:0] code_trim, code_strim;
        $display("trim_step_ps = %.3f", core.TRIM_STEP_PS);
        $display("trim_reach_ps = %.2f", trim_reach_ps(1'b1) < trim_reach_ps(1'b0) ? trim_reach_ps(1'b1) : trim_reach_ps(1'b0));
        foreach (signs[k]) begin
            lock_ps = signs[k] * FF_OFFSET_PS;
            core.pfd_extra_ps = lock_ps - core.PFD_OFFSET_30_PS;
            $display("%s: lock point %.1f ps before trim", case_name, lock_ps);
            cold_start(2'd2, ok);
            read_codes(2'd2, code_band, code_preset, code_trim, code_strim);
            expected = -lock_ps / core.TRIM_STEP_PS;
            check(magnitude($signed(code_trim) - expected) <= 2.0,
                  $sformatf("trim of N = 30 at %0d, within 2 codes of the %.1f that cancel the offset", $signed(code_trim), expected));
        end
    endtask

    // Sampler skew beyond its trim's reach
    task automatic case_sampler_range();
        bit ok;
        logic [7:0] cause;
        power_up();
        core.sampler_extra_ps = 40.0;
        ratio = 2'd0;
        cycles(3);
        enable = 1'b1;
        wait_cal_fail(1500.0, ok);
        check(ok, $sformatf("cal_fail raised (%.1f us)", now_us()));
        read_reg(4'd2, cause);
        check(cause == 8'd3, $sformatf("the sampler zeroing is the cause (%0d)", cause));
        check(sampler_trim == 6'd63, $sformatf("sampler trim pinned at 63 (%0d)", sampler_trim));
        cycles(100);
        check(cal_fail && loop_hold && !locked, "loop held in reset");
    endtask

    // Cold start at -40 C, ramp to 125 C while locked, with ratio changes
    task automatic case_temp_ramp();
        bit  ok;
        real took, start;
        int  drops, expected, searches_before, searches_after;
        logic [1:0] changes [4] = '{2'd0, 2'd2, 2'd1, 2'd2};

        core.temp_c = -40.0;
        cold_start(2'd2, ok);
        comparisons(searches_before);
        drops    = lock_drops;
        expected = 0;
        start    = $realtime;
        for (int step = 0; step <= 330; step++) begin
            core.temp_c = -40.0 + 165.0 * (step > 300 ? 300 : step) / 300.0;
            if (step == 100 || step == 200 || step == 310 || step == 320) begin
                logic [1:0] from;
                from  = ratio;
                ratio = changes[step == 100 ? 0 : step == 200 ? 1 : step == 310 ? 2 : 3];
                wait_relock(20.0, took);
                expected++;
                check(took >= 0.0 && took <= LOCK_LIMIT_US,
                      $sformatf("at %.0f C, N = %0d to %0d relocks in %.2f us", core.temp_c, ratio_n(from), ratio_n(ratio), took));
            end else
                cycles(100);
        end
        check(lock_drops - drops == expected, $sformatf("no loss of lock over the ramp (%0d drops, %0d ratio changes)",
                                                      lock_drops - drops, expected));
        check(!cal_fail, "no cal_fail over the ramp");
        comparisons(searches_after);
        check(searches_after == searches_before, "no search over the ramp");
        hold_check(HOLD_CYCLES, "loop at 125 C");
        for (int q = 0; q < 3; q++) begin
            real error_pct;
            stored_error(2'(q), error_pct);
            check(error_pct <= STORED_PCT && error_pct >= -STORED_PCT,
                  $sformatf("tracked codes of N = %0d within %.1f %% at 125 C", ratio_n(2'(q)), STORED_PCT));
        end
    endtask

    // Codes stored at -40 C, enabled again at 125 C
    task automatic case_stale_codes();
        bit  ok;
        real took;
        int  searches_before, searches_after;
        core.temp_c = -40.0;
        cold_start(2'd2, ok);
        enable = 1'b0;
        cycles(100);
        core.temp_c = 125.0;
        comparisons(searches_before);
        enable = 1'b1;
        wait_locked(300.0, took);
        check(took >= 0.0 && !cal_fail, $sformatf("relocks at 125 C after a new search (%.1f us)", took));
        comparisons(searches_after);
        check(searches_after > searches_before, $sformatf("the alignment time-out ran a search (%0d comparisons)", searches_after - searches_before));
        hold_check(HOLD_CYCLES, "loop at 125 C");
        ratio = 2'd0;
        wait_relock(20.0, took);
        check(took >= 0.0 && took <= LOCK_LIMIT_US,
              $sformatf("N = 24 from its shifted codes relocks in %.2f us", took));
    endtask

    // One miss keeps lock, two misses in eight counted cycles lose it
    task automatic case_misses();
        bit  ok, tracking;
        int  drops;
        real took;
        cold_start(2'd2, ok);
        cycles(100);
        drops = lock_drops;
        core.drop_windows = 1;
        cycles(50);
        check(locked && lock_drops == drops, "one missed edge keeps lock");
        core.drop_windows = 1;
        cycles(9);
        core.drop_windows = 1;
        cycles(50);
        check(locked && lock_drops == drops, "two missed edges nine cycles apart keep lock");
        core.drop_windows = 1;
        cycles(4);
        core.drop_windows = 1;
        cycles(12);
        check(lock_drops == drops + 1, "two missed edges within eight lose lock");
        wait_locked(20.0, took);
        check(took >= 0.0 && took <= LOCK_LIMIT_US, $sformatf("relocks in %.2f us", took));
        hold_check(HOLD_CYCLES, "relocked loop");
    endtask

    // Enable dropped in the middle of the searches, then raised again
    task automatic case_restart();
        real took, error_pct;
        power_up();
        ratio  = 2'd1;
        cycles(3);
        enable = 1'b1;
        cycles(12000);
        enable = 1'b0;
        $display("%s: enable dropped at %.1f us", case_name, now_us());
        cycles(50);
        enable = 1'b1;
        wait_locked(1000.0, took);
        check(took >= 0.0 && !cal_fail, $sformatf("locks after the restart (%.1f us)", took));
        for (int q = 0; q < 3; q++) begin
            stored_error(2'(q), error_pct);
            check(error_pct <= CODE_ERROR_PCT && error_pct >= -CODE_ERROR_PCT,
                  $sformatf("stored codes of N = %0d within %.2f %%", ratio_n(2'(q)), CODE_ERROR_PCT));
        end
        hold_check(HOLD_CYCLES, "restarted loop");
    endtask

    // Reference phase step of 2 ns while locked
    task automatic case_phase_step();
        bit  ok;
        int  drops;
        real took;
        cold_start(2'd2, ok);
        drops = lock_drops;
        ref_step_ps = 2000.0;
        wait_relock(20.0, took);
        check(lock_drops == drops + 1, "a 2 ns reference step loses lock");
        check(took >= 0.0 && took <= LOCK_LIMIT_US, $sformatf("relocks in %.2f us", took));
        hold_check(HOLD_CYCLES, "relocked loop");
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real error_at_30(input logic [3:0] code_band, input logic [6:0] code_preset);
        return magnitude(core.free_running_error(code_band, code_preset, 2'd2));
    endfunction

    // A number given as +NAME=value; ok is low when it is absent or garbled
    task automatic number_arg(input string name, output bit given, output bit ok, output real value);
        string text, rest;
        value = 0.0;
        given = $value$plusargs({name, "=%s"}, text);
        ok    = given && $sscanf(text, "%f%s", value, rest) == 1 && value == value;
    endtask

    task automatic count_arg(input string name, output bit given, output bit ok, output int value);
        real number;
        number_arg(name, given, ok, number);
        ok    = ok && number == $floor(number) && number >= 0.0 && number < 1.0e6;
        value = ok ? $rtoi(number) : 0;
    endtask

    // The transistor loop bench's start and step: its band and free-running error, the pump released at the
    // first reference edge with the controller's outputs held, the 20 ps step on one edge, and the PFD error of
    // every edge from the first. The model's error is read 3 ns after each edge, and edge 0 starts the ring on
    // the reference, so it prints 0.
    logic [3:0] bench_band;

    task automatic bench_step_20ps();
        int  edges, code_band, step_edge, down_edge, present, settled_from;
        real start_ps, low, high, v, tail, spread, gain, error_ps [], vctrl_v [];
        real fa, fb, fc, v0, carry, share, x;
        real offsets [], phases [];
        int  points;
        bit  given, ok, all_ok, down_given;
        string down_text, ring_text;

        // Read the start and the step
        count_arg("edges", given, ok, edges);
        all_ok = ok;
        count_arg("band", given, ok, code_band);
        all_ok &= ok && code_band < 16;
        number_arg("start_error_ps", given, ok, start_ps);
        all_ok &= ok;
        count_arg("step_edge", given, ok, step_edge);
        all_ok &= ok;
        if (!all_ok || edges < step_edge + 8 || step_edge < 1) begin
            check(1'b0, "+band, +start_error_ps and +step_edge given as numbers with +edges, the step 8 edges or more before the end");
            return;
        end

        // Read the optional down step
        count_arg("down_edge", down_given, ok, down_edge);
        if (down_given && (!ok || down_edge < step_edge + 8 || down_edge >= edges)) begin
            check(1'b0, "+down_edge given as a whole number, 8 edges or more after +step_edge and before the end");
            return;
        end

        // Read the ring's own rate, all four terms or none
        number_arg("ring_fa_hz", given, ok, fa);
        present = given;
        all_ok  = ok;
        number_arg("ring_fb_hz_per_v", given, ok, fb);
        present += given;
        all_ok  &= ok;
        number_arg("ring_fc_hz_per_v2", given, ok, fc);
        present += given;
        all_ok  &= ok;
        number_arg("ring_v0", given, ok, v0);
        present += given;
        all_ok  &= ok;
        if (present != 0 && (present != 4 || !all_ok || fa <= 0.0 || fb <= 0.0)) begin
            check(1'b0, "+ring_fa_hz, +ring_fb_hz_per_v, +ring_fc_hz_per_v2 and +ring_v0 all given as numbers or none, the rate and its slope positive");
            return;
        end
        if (present == 4) begin
            core.ring_fitted       = 1'b1;
            core.ring_fa_hz        = fa;
            core.ring_fb_hz_per_v  = fb;
            core.ring_fc_hz_per_v2 = fc;
            core.ring_v0           = v0;
        end

        // Read the replaced-edge slope and vctrl's lag
        number_arg("carry", given, ok, carry);
        if (given && (!ok || carry <= -1.0 || carry >= 1.0)) begin
            check(1'b0, "+carry given as a number between -1 and 1");
            return;
        end
        core.carry = given ? carry : 0.0;
        number_arg("lag_share", given, ok, share);
        if (given && (!ok || share <= 0.0 || share > 1.0)) begin
            check(1'b0, "+lag_share given as a number above 0 and at most 1");
            return;
        end
        core.lag_share = given ? share : 1.0;

        // Read the replaced-edge curve, +curve_points=N with N offsets and phases, in place of the carry
        count_arg("curve_points", given, ok, points);
        if (given) begin
            all_ok = ok && points >= 2 && points <= 64;
            offsets = new[all_ok ? points : 0];
            phases  = new[all_ok ? points : 0];
            for (int k = 0; all_ok && k < points; k++) begin
                number_arg($sformatf("curve_offset_ps_%0d", k), given, ok, x);
                all_ok &= ok;
                offsets[k] = x;
                number_arg($sformatf("curve_phase_ps_%0d", k), given, ok, x);
                all_ok &= ok;
                phases[k] = x;
                if (all_ok && k > 0)
                    all_ok &= offsets[k] > offsets[k - 1];
            end
            if (!all_ok) begin
                check(1'b0, "+curve_points given as a whole number from 2 to 64, with every +curve_offset_ps_K and +curve_phase_ps_K a number and the offsets rising");
                return;
            end
            core.curve_offset_ps = offsets;
            core.curve_phase_ps  = phases;
        end
        down_text = down_given ? $sformatf(" and back on edge %0d", down_edge) : "";
        ring_text = "ring from the band table";
        if (core.ring_fitted)
            ring_text = $sformatf("ring %.6g Hz %+.6g Hz/V %+.6g Hz/V^2 about %.4f V", core.ring_fa_hz,
                                  core.ring_fb_hz_per_v, core.ring_fc_hz_per_v2, core.ring_v0);
        $display("%s: band %0d, start %.3f ps a cycle, step on edge %0d%s, %0d edges, %s, lag share %.4f, %s",
                 case_name, code_band, start_ps, step_edge, down_text, edges,
                 core.curve_offset_ps.size() >= 2 ? $sformatf("replaced-edge curve of %0d points", core.curve_offset_ps.size())
                                                  : $sformatf("carry %.4f", core.carry),
                 core.lag_share, ring_text);

        // Find the vctrl that gives the start's free-running error, by bisection, a higher vctrl being faster
        low  = core.VCTRL_MIN;
        high = core.VCTRL_MAX;
        repeat (60) begin
            v = 0.5 * (low + high);
            if (30.0e12 / core.ring_hz(4'(code_band), v) - core.REF_PERIOD_PS > start_ps)
                low = v;
            else
                high = v;
        end
        check(v > core.VCTRL_MIN + 1.0e-3 && v < core.VCTRL_MAX - 1.0e-3,
              $sformatf("band %0d reaches a start %.1f ps a cycle off at vctrl %.4f V", code_band, start_ps, v));

        power_up();
        bench_band = 4'(code_band);
        force band         = bench_band;
        force core_ratio   = 2'd2;
        force swallow      = 1'b0;
        force delay_select = 2'd0;
        force suppress     = 1'b0;
        force trim         = 6'd0;
        force sampler_trim = 6'd32;
        force preset       = 7'd64;
        force loop_hold    = 1'b0;
        core.vctrl = v;
        @(negedge ref_in);
        enable = 1'b1;

        // Take vctrl at each edge, before that edge's correction, and the error 3 ns after it.
        // vctrl stands still between corrections, so this is the value 1 ns before the edge.
        error_ps = new[edges];
        vctrl_v  = new[edges];
        for (int k = 0; k < edges; k++) begin
            @(posedge ref_in);
            vctrl_v[k] = core.vctrl;
            if (k == step_edge - 1)
                ref_step_ps = 20.0;
            if (down_given && k == down_edge - 1)
                ref_step_ps = -20.0;
            #3000.0;
            error_ps[k] = k == 0 ? 0.0 : core.error_ps;
            $display("model_error_ps %0d = %.4f", k, error_ps[k]);
            $display("model_vctrl_v %0d = %.6f", k, vctrl_v[k]);
        end
        gain = core.loop_gain(bench_band, vctrl_v[step_edge], 2'd2);
        $display("model_loop_gain = %.5f", gain);

        // Check that the error settles again, over the last 8 edges before the down step or the end
        settled_from = (down_given ? down_edge : edges) - 8;
        tail = 0.0;
        low  = 1.0e9;
        high = -1.0e9;
        for (int k = settled_from; k < settled_from + 8; k++) begin
            tail += error_ps[k] / 8.0;
            low  = error_ps[k] < low ? error_ps[k] : low;
            high = error_ps[k] > high ? error_ps[k] : high;
        end
        spread = high - low;
        check(spread < 0.5, $sformatf("PFD error settled over edges %0d to %0d (%.2f ps, spread %.3f ps)",
                                      settled_from, settled_from + 7, tail, spread));
    endtask

    // Reference phase step of 20 ps at N = 30, from stored codes with the offset trim at 0 and no calibration
    task automatic case_step_20ps();
        real took, settled, spread, low, high, error_ps [30];
        int  drops, searches_before, searches_after;
        logic [3:0] code_band;
        logic [6:0] code_preset;

        power_up();

        // Pick the band nearest at ladder code 64, then the nearest preset
        code_band = 4'd0;
        for (int b = 1; b < 16; b++)
            if (error_at_30(4'(b), 7'd64) < error_at_30(code_band, 7'd64))
                code_band = 4'(b);
        code_preset = 7'd0;
        for (int p = 1; p < 128; p++)
            if (error_at_30(code_band, 7'(p)) < error_at_30(code_band, code_preset))
                code_preset = 7'(p);
        $display("%s: band %0d preset %0d, free-running error %.3f %%", case_name, code_band, code_preset,
                 100.0 * core.free_running_error(code_band, code_preset, 2'd2));

        // Store them with the trims marked valid, so the controller goes from lock to tracking.
        // Calibration would move the offset trim, which the transistor loop bench holds at 0.
        write_reg(4'd12, {4'd0, code_band});
        write_reg(4'd13, {1'b0, code_preset});
        write_reg(4'd14, 8'd0);
        write_reg(4'd15, 8'd32);
        write_reg(4'd1, 8'b00_100_111);
        comparisons(searches_before);
        ratio = 2'd2;
        cycles(3);
        enable = 1'b1;
        wait_locked(20.0, took);
        check(took >= 0.0 && took <= LOCK_LIMIT_US, $sformatf("start from stored codes locks within %.0f us (%.2f us)",
                                                             LOCK_LIMIT_US, took));

        // Settle, then take the standing error over the last 8 cycles.
        // The model sets error_ps four ring cycles after the ring's edge, so each edge is read 3 ns after it.
        cycles(200);
        drops = lock_drops;
        settled = 0.0;
        low     = 1.0e9;
        high    = -1.0e9;
        for (int k = 0; k < 8; k++) begin
            @(posedge ref_in);
            #3000.0;
            settled += core.error_ps / 8.0;
            low  = core.error_ps < low ? core.error_ps : low;
            high = core.error_ps > high ? core.error_ps : high;
        end
        spread = high - low;
        check(spread < 0.1, $sformatf("PFD error settled before the step (%.1f ps, spread %.3f ps)", settled, spread));

        // Delay the next rising edge by 20 ps, and read the error of every edge from it on
        ref_step_ps = 20.0;
        for (int k = 0; k < 30; k++) begin
            @(posedge ref_in);
            #3000.0;
            error_ps[k] = core.error_ps;
        end
        check(magnitude(error_ps[0] - settled + 20.0) < 0.5, $sformatf("first error after the step is the step (%.2f ps)",
                                                                       error_ps[0] - settled));
        check(magnitude(error_ps[29] - settled) < 0.5, "PFD error settles again after the step");
        check(locked && lock_drops == drops, "lock held through the step");
        comparisons(searches_after);
        check(searches_after == searches_before && trim == 6'd0 && sampler_trim == 6'd32,
              "no search, and both trims left where they were stored");

        $display("step_settled_ps = %.4f", settled);
        foreach (error_ps[k])
            $display("step_error_ps %0d = %.4f", k, error_ps[k]);
    endtask

    string cases [] = '{"cold_24", "cold_27", "cold_30", "lock_times", "align_phases", "phase_sweep", "preset_error",
                        "too_slow", "trim_range", "trim_reach", "sampler_range", "temp_ramp", "stale_codes", "misses", "phase_step", "restart",
                        "step_20ps"};

    // Give up on a case that runs away
    initial begin
        #5.0e9;
        check(1'b0, "finishes within 5 ms");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        bit known;
        if ($test$plusargs("list")) begin
            foreach (cases[k])
                $display("case %s", cases[k]);
            $finish;
        end
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error: no +case=NAME given");
            $finish;
        end
        known = 1'b0;
        foreach (cases[k])
            if (cases[k] == case_name)
                known = 1'b1;
        if (!known) begin
            $display("error: unknown case %s", case_name);
            $finish;
        end

        $display("case %s", case_name);
        if (case_name == "cold_24")            case_cold(2'd0);
        else if (case_name == "cold_27")       case_cold(2'd1);
        else if (case_name == "cold_30")       case_cold(2'd2);
        else if (case_name == "lock_times")    case_lock_times();
        else if (case_name == "align_phases")  case_align_phases();
        else if (case_name == "phase_sweep")   case_phase_sweep();
        else if (case_name == "preset_error")  case_preset_error();
        else if (case_name == "too_slow")      case_too_slow();
        else if (case_name == "trim_range")    case_trim_range();
        else if (case_name == "trim_reach")    case_trim_reach();
        else if (case_name == "sampler_range") case_sampler_range();
        else if (case_name == "temp_ramp")     case_temp_ramp();
        else if (case_name == "stale_codes")   case_stale_codes();
        else if (case_name == "misses")        case_misses();
        else if (case_name == "phase_step")    case_phase_step();
        else if (case_name == "restart")       case_restart();
        else if (case_name == "step_20ps") begin
            if ($test$plusargs("edges"))
                bench_step_20ps();
            else
                case_step_20ps();
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
