// NIPSY controller

module nipsy_ctrl (
    input  logic       ref_in,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [1:0] ratio,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    output logic       locked,
    output logic       cal_fail,

    output logic [3:0] band,
    output logic [5:0] trim,
    output logic [5:0] sampler_trim,
    output logic [6:0] preset,
    output logic [1:0] core_ratio,
    output logic       swallow,
    output logic [1:0] delay_select,
    output logic       suppress,
    output logic       loop_hold,

    input  logic       early,
    input  logic       ref_first,
    input  logic       in_window,
    input  logic       above_preset,
    input  logic       div_clk
);

    // Sequence timing, in reference cycles
    localparam int COUNT_CYCLES  = 512;
    localparam int SETTLE_CYCLES = 64;
    localparam int RELOCK_SETTLE = 32;
    // Hold the pump this long after enable, since the trim DAC's gate lines take about 320 ns to settle
    // and meanwhile put up to 686 nA into vctrl.
    localparam int START_SETTLE  = 64;
    localparam int READ_DELAY    = 8;
    // Skip six samples after each window move. The mux clamp needs four cycles to pull a whole ring
    // period, the flags one more to come back, and drift of up to 0.25 % a cycle slows the pull.
    localparam int ALIGN_WAIT    = 6;
    localparam int ALIGN_EDGES   = 4;
    localparam int ALIGN_LIMIT   = 160;
    localparam int LOCK_EDGES    = 32;
    localparam int LOCK_LIMIT    = 256;
    localparam int CAL_NET       = 8;
    localparam int CAL_REVERSALS = 4;
    localparam int ZERO_SKIP     = 4;
    localparam int TRACK_WAIT    = 8;

    localparam logic [10:0] TARGET = 11'(COUNT_CYCLES);

    // Failure causes, readable at address 2
    localparam logic [2:0] FAIL_NONE    = 3'd0;
    localparam logic [2:0] FAIL_BAND    = 3'd1;
    localparam logic [2:0] FAIL_PRESET  = 3'd2;
    localparam logic [2:0] FAIL_SAMPLER = 3'd3;
    localparam logic [2:0] FAIL_TRIM    = 3'd4;
    localparam logic [2:0] FAIL_ALIGN   = 3'd5;

    typedef enum logic [3:0] {
        OFF, NEXT, BAND_SEARCH, PRESET_SEARCH, SETTLE, ALIGN, RELEASE,
        ZERO, OFFSET, TRACK, FAIL
    } state_t;

    typedef enum logic [1:0] {SAR, CHECK, NEIGHBOUR} search_step_t;

    // Reset release and input synchronisers
    logic [1:0] reset_pipe;
    logic       rst_n;
    assign rst_n = reset_pipe[1];

    always_ff @(posedge ref_in or negedge reset_n)
        if (!reset_n) reset_pipe <= '0;
        else          reset_pipe <= {reset_pipe[0], 1'b1};

    logic [1:0] enable_pipe, above_pipe;
    logic [1:0] ratio_meta, ratio_sync, ratio_last, ratio_request;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            enable_pipe   <= '0;
            above_pipe    <= '0;
            ratio_meta    <= '0;
            ratio_sync    <= '0;
            ratio_last    <= '0;
            ratio_request <= '0;
        end else begin
            enable_pipe <= {enable_pipe[0], enable};
            above_pipe  <= {above_pipe[0], above_preset};
            ratio_meta  <= ratio;
            ratio_sync  <= ratio_meta;
            ratio_last  <= ratio_sync;
            // Take a new ratio only once it reads the same twice, and ignore code 3
            if (ratio_sync == ratio_last && ratio_sync != 2'd3)
                ratio_request <= ratio_sync;
        end

    logic enabled, above;
    assign enabled = enable_pipe[1];
    assign above   = above_pipe[1];

    // Count div_clk in its own domain
    logic        count_run;
    logic [2:0]  run_div;
    logic [10:0] div_count;

    always_ff @(posedge div_clk or negedge reset_n)
        if (!reset_n) begin
            run_div   <= '0;
            div_count <= '0;
        end else begin
            run_div <= {run_div[1:0], count_run};
            if (run_div[1] && !run_div[2])
                div_count <= 11'd1;
            else if (run_div[1] && div_count != 11'h7ff)
                div_count <= div_count + 11'd1;
        end

    // Frequency comparison.
    // Read the count READ_DELAY cycles after the run ends, once the div_clk side has stopped,
    // so that the count needs no synchroniser.
    typedef enum logic [1:0] {C_IDLE, C_SETTLE, C_RUN, C_READ} compare_state_t;

    compare_state_t compare_state;
    logic           compare_start, compare_done;
    logic [9:0]     compare_timer;
    logic [10:0]    compare_count;
    logic [7:0]     compare_total;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            compare_state <= C_IDLE;
            compare_done  <= 1'b0;
            compare_timer <= '0;
            compare_count <= '0;
            compare_total <= '0;
            count_run     <= 1'b0;
        end else if (!enabled) begin
            compare_state <= C_IDLE;
            compare_done  <= 1'b0;
            count_run     <= 1'b0;
        end else begin
            compare_done <= 1'b0;
            case (compare_state)
                C_IDLE:
                    if (compare_start) begin
                        compare_state <= C_SETTLE;
                        compare_timer <= 10'(SETTLE_CYCLES - 1);
                    end
                C_SETTLE:
                    if (compare_timer == 0) begin
                        compare_state <= C_RUN;
                        compare_timer <= 10'(COUNT_CYCLES - 1);
                        count_run     <= 1'b1;
                    end else
                        compare_timer <= compare_timer - 10'd1;
                C_RUN:
                    if (compare_timer == 0) begin
                        compare_state <= C_READ;
                        compare_timer <= 10'(READ_DELAY - 1);
                        count_run     <= 1'b0;
                    end else
                        compare_timer <= compare_timer - 10'd1;
                default:
                    if (compare_timer == 0) begin
                        compare_state <= C_IDLE;
                        compare_count <= div_count;
                        compare_done  <= 1'b1;
                        compare_total <= compare_total + 8'd1;
                    end else
                        compare_timer <= compare_timer - 10'd1;
            endcase
        end

    logic fast, slow;
    assign fast = compare_count > TARGET;
    assign slow = compare_count < TARGET;

    // Stored codes for each ratio
    logic [2:0][3:0] band_store;
    logic [2:0][6:0] preset_store;
    logic [2:0][5:0] trim_store;
    logic [2:0][5:0] strim_store;
    logic [2:0]      codes_valid, trims_valid;

    // Sequencer state
    state_t       state;
    search_step_t search_step;
    logic [1:0]   running, searching;
    logic [6:0]   search_code, search_bit;
    logic [10:0]  check_count;
    logic         band_searched, retried;
    logic [8:0]   timer;
    logic [2:0]   wait_count;
    logic [2:0]   streak;
    logic [2:0]   fail_cause;

    // Lock detection
    logic       suppressed;
    logic [5:0] lock_streak;
    logic [7:0] miss_history;
    logic       lost;

    // Calibration accumulator
    logic signed [4:0] net;
    logic              last_step_up, stepped;
    logic [2:0]        reversals;
    logic [3:0]        cal_phase;
    logic [2:0]        skip;

    // Preset tracking
    logic [6:0] track_code, track_bit;
    logic [3:0] track_timer;

    function automatic logic [6:0] shifted(input logic [6:0] code, input logic [6:0] from, input logic [6:0] to);
        logic signed [8:0] sum;
        sum = $signed({2'b00, code}) + $signed({2'b00, to}) - $signed({2'b00, from});
        if (sum < 0)
            return 7'd0;
        else if (sum > 127)
            return 7'd127;
        else
            return sum[6:0];
    endfunction

    function automatic logic [1:0] next_search(input logic [2:0] valid, input logic [1:0] last);
        for (int r = 0; r < 3; r++)
            if (!valid[r] && 2'(r) != last)
                return 2'(r);
        return last;
    endfunction

    function automatic logic [10:0] distance(input logic [10:0] count);
        return count > TARGET ? count - TARGET : TARGET - count;
    endfunction

    // A sample read now belongs to the window that the previous cycle's suppress acted on.
    logic counted, miss;
    assign counted = !suppressed;
    assign miss    = counted && !in_window;

    logic detecting;
    assign detecting = state == RELEASE || state == ZERO || state == OFFSET || state == TRACK;

    logic [3:0] misses;
    always_comb begin
        misses = 4'(miss);
        for (int i = 0; i < 7; i++)
            misses = misses + 4'(miss_history[i]);
    end

    // Lock and loss of lock
    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            suppressed    <= 1'b0;
            lock_streak   <= '0;
            miss_history  <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            suppressed    <= suppress;
            lost          <= 1'b0;
            if (!detecting || lost) begin
                lock_streak  <= '0;
                miss_history <= '0;
                locked       <= 1'b0;
            end else if (counted) begin
                if (!locked) begin
                    lock_streak <= in_window ? lock_streak + 6'd1 : '0;
                    if (in_window && lock_streak == 6'(LOCK_EDGES - 1))
                        locked <= 1'b1;
                end else begin
                    miss_history <= {miss_history[6:0], miss};
                    if (misses >= 2) begin
                        locked <= 1'b0;
                        lost   <= 1'b1;
                    end
                end
            end
        end

    // Calibration step decisions
    logic cal_sample, cal_step, cal_up, cal_reversal, cal_done, cal_end;
    assign cal_sample   = state == ZERO || (state == OFFSET && suppressed);
    assign cal_step     = early ? net == 5'(CAL_NET - 1) : net == 5'(1 - CAL_NET);
    // A higher trim code moves the lock point earlier (pump trim run at every corner), so an
    // early sample steps both trims down.
    assign cal_up       = !early;
    assign cal_reversal = stepped && last_step_up != cal_up;
    assign cal_done     = cal_reversal && reversals == 3'(CAL_REVERSALS - 1);
    assign cal_end      = state == ZERO ? (cal_up ? sampler_trim == 6'd63 : sampler_trim == 6'd0)
                                        : (cal_up ? trim == 6'b011111 : trim == 6'b100000);

    logic timeout;
    assign timeout = (state == ALIGN && timer == 9'(ALIGN_LIMIT))
                  || (state == RELEASE && timer == 9'(LOCK_LIMIT) && !locked);

    logic [3:0] state_code;
    assign state_code = state;

    logic [6:0] track_next;
    assign track_next = above ? (track_code | track_bit) : track_code;

    // Sequencer
    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n) begin
            state         <= OFF;
            search_step   <= SAR;
            running       <= '0;
            searching     <= '0;
            search_code   <= '0;
            search_bit    <= '0;
            check_count   <= '0;
            band_searched <= 1'b0;
            retried       <= 1'b0;
            timer         <= '0;
            wait_count    <= '0;
            streak        <= '0;
            fail_cause    <= FAIL_NONE;
            net           <= '0;
            last_step_up  <= 1'b0;
            stepped       <= 1'b0;
            reversals     <= '0;
            cal_phase     <= '0;
            skip          <= '0;
            track_code    <= '0;
            track_bit     <= '0;
            track_timer   <= '0;
            compare_start <= 1'b0;
            cal_fail      <= 1'b0;
            band          <= 4'd8;
            preset        <= 7'd64;
            trim          <= 6'd0;
            sampler_trim  <= 6'd32;
            core_ratio    <= '0;
            swallow       <= 1'b0;
            delay_select  <= '0;
            suppress      <= 1'b1;
            loop_hold     <= 1'b1;
            codes_valid   <= '0;
            trims_valid   <= '0;
            band_store    <= {3{4'd8}};
            preset_store  <= {3{7'd64}};
            trim_store    <= {3{6'd0}};
            strim_store   <= {3{6'd32}};
        end else begin
            compare_start <= 1'b0;
            swallow       <= 1'b0;

            if (!enabled) begin
                // Hold the loop on the requested ratio's stored codes
                state        <= OFF;
                cal_fail     <= 1'b0;
                fail_cause   <= FAIL_NONE;
                loop_hold    <= 1'b1;
                suppress     <= 1'b1;
                delay_select <= '0;
                running      <= ratio_request;
                core_ratio   <= ratio_request;
                band         <= band_store[ratio_request];
                preset       <= preset_store[ratio_request];
                trim         <= trim_store[ratio_request];
                sampler_trim <= strim_store[ratio_request];
            end else begin
                case (state)
                    OFF: begin
                        retried <= 1'b0;
                        state   <= NEXT;
                    end

                    // Search every ratio without stored codes, the requested one last
                    NEXT: begin
                        loop_hold <= 1'b1;
                        suppress  <= 1'b1;
                        running   <= ratio_request;
                        if (codes_valid != 3'b111) begin
                            searching     <= next_search(codes_valid, ratio_request);
                            core_ratio    <= next_search(codes_valid, ratio_request);
                            band_searched <= 1'b1;
                            search_step   <= SAR;
                            search_code   <= '0;
                            search_bit    <= 7'b0001000;
                            band          <= 4'b1000;
                            preset        <= 7'd64;
                            compare_start <= 1'b1;
                            state         <= BAND_SEARCH;
                        end else begin
                            core_ratio   <= ratio_request;
                            band         <= band_store[ratio_request];
                            preset       <= preset_store[ratio_request];
                            trim         <= trim_store[ratio_request];
                            sampler_trim <= strim_store[ratio_request];
                            timer        <= 9'(START_SETTLE);
                            state        <= SETTLE;
                        end
                    end

                    // Band search at ladder code 64
                    BAND_SEARCH:
                        if (compare_done)
                            case (search_step)
                                SAR: begin
                                    search_code   <= fast ? search_code | search_bit : search_code;
                                    band          <= 4'(fast ? search_code | search_bit : search_code) | 4'(search_bit >> 1);
                                    search_bit    <= search_bit >> 1;
                                    compare_start <= 1'b1;
                                    if (search_bit[0])
                                        search_step <= CHECK;
                                end
                                CHECK: begin
                                    check_count <= compare_count;
                                    if ((fast && search_code == 7'd15) || (slow && search_code == 7'd0)) begin
                                        fail_cause <= FAIL_BAND;
                                        state      <= FAIL;
                                    end else if (fast || slow) begin
                                        search_step   <= NEIGHBOUR;
                                        band          <= fast ? band + 4'd1 : band - 4'd1;
                                        compare_start <= 1'b1;
                                    end else begin
                                        search_step   <= SAR;
                                        search_code   <= '0;
                                        search_bit    <= 7'b1000000;
                                        preset        <= 7'b1000000;
                                        compare_start <= 1'b1;
                                        state         <= PRESET_SEARCH;
                                    end
                                end
                                default: begin
                                    // Keep the nearer of the two bands
                                    if (distance(compare_count) >= distance(check_count))
                                        band <= search_code[3:0];
                                    search_step   <= SAR;
                                    search_code   <= '0;
                                    search_bit    <= 7'b1000000;
                                    preset        <= 7'b1000000;
                                    compare_start <= 1'b1;
                                    state         <= PRESET_SEARCH;
                                end
                            endcase

                    // Preset search
                    PRESET_SEARCH:
                        if (compare_done) begin
                            if (search_step == SAR) begin
                                search_code   <= !fast ? search_code | search_bit : search_code;
                                preset        <= (!fast ? search_code | search_bit : search_code) | (search_bit >> 1);
                                search_bit    <= search_bit >> 1;
                                compare_start <= 1'b1;
                                if (search_bit[0])
                                    search_step <= CHECK;
                            end else if ((slow && search_code == 7'd127) || (fast && search_code == 7'd0)) begin
                                if (band_searched) begin
                                    fail_cause <= FAIL_PRESET;
                                    state      <= FAIL;
                                end else begin
                                    // Search the band again
                                    band_searched <= 1'b1;
                                    search_step   <= SAR;
                                    search_code   <= '0;
                                    search_bit    <= 7'b0001000;
                                    band          <= 4'b1000;
                                    preset        <= 7'd64;
                                    compare_start <= 1'b1;
                                    state         <= BAND_SEARCH;
                                end
                            end else begin
                                band_store[searching]   <= band;
                                preset_store[searching] <= search_code;
                                codes_valid[searching]  <= 1'b1;
                                // Move the other presets by the same steps
                                if (codes_valid[searching] && band == band_store[searching])
                                    for (int r = 0; r < 3; r++)
                                        if (2'(r) != searching)
                                            preset_store[r] <= shifted(preset_store[r], preset_store[searching], search_code);
                                state <= NEXT;
                            end
                        end

                    SETTLE: begin
                        loop_hold <= 1'b1;
                        suppress  <= 1'b0;
                        if (timer == 0) begin
                            wait_count <= 3'(ALIGN_WAIT);
                            streak     <= '0;
                            state      <= ALIGN;
                        end else
                            timer <= timer - 9'd1;
                    end

                    // Window alignment, pump held
                    ALIGN: begin
                        timer <= timer + 9'd1;
                        if (wait_count != 0)
                            wait_count <= wait_count - 3'd1;
                        else if (in_window) begin
                            streak <= streak + 3'd1;
                            if (streak == 3'(ALIGN_EDGES - 1)) begin
                                loop_hold <= 1'b0;
                                timer     <= '0;
                                state     <= RELEASE;
                            end
                        end else begin
                            streak <= '0;
                            if (ref_first) begin
                                // Move one cycle earlier. At delay 0 a swallowed count with delay 2 does the same.
                                if (delay_select != 0)
                                    delay_select <= delay_select - 2'd1;
                                else begin
                                    swallow      <= 1'b1;
                                    delay_select <= 2'd2;
                                end
                                wait_count <= 3'(ALIGN_WAIT);
                            end else if (delay_select != 2) begin
                                delay_select <= delay_select + 2'd1;
                                wait_count   <= 3'(ALIGN_WAIT);
                            end
                            // At delay 2 a late reference is left to the mux clamp, which pulls the ring a quarter period a cycle.
                        end
                    end

                    RELEASE: begin
                        timer <= timer + 9'd1;
                        if (locked) begin
                            retried     <= 1'b0;
                            track_code  <= '0;
                            track_bit   <= 7'b1000000;
                            track_timer <= 4'(TRACK_WAIT);
                            net         <= '0;
                            reversals   <= '0;
                            stepped     <= 1'b0;
                            skip        <= 3'(ZERO_SKIP);
                            if (trims_valid[running])
                                state <= TRACK;
                            else
                                state <= ZERO;
                        end
                    end

                    // Sampler zeroing, then offset trim
                    ZERO, OFFSET: begin
                        if (state == OFFSET) begin
                            cal_phase <= cal_phase + 4'd1;
                            suppress  <= cal_phase == 4'd15;
                        end
                        if (cal_sample) begin
                            if (skip != 0)
                                skip <= skip - 3'd1;
                            else if (!cal_step)
                                net <= early ? net + 5'sd1 : net - 5'sd1;
                            else begin
                                net          <= '0;
                                skip         <= state == ZERO ? 3'(ZERO_SKIP) : 3'd1;
                                stepped      <= 1'b1;
                                last_step_up <= cal_up;
                                if (cal_reversal)
                                    reversals <= reversals + 3'd1;
                                if (cal_done && state == ZERO) begin
                                    strim_store[running] <= sampler_trim;
                                    reversals <= '0;
                                    stepped   <= 1'b0;
                                    skip      <= 3'd1;
                                    cal_phase <= '0;
                                    state     <= OFFSET;
                                end else if (cal_done) begin
                                    trim_store[running]  <= trim;
                                    trims_valid[running] <= 1'b1;
                                    suppress             <= 1'b0;
                                    track_code           <= '0;
                                    track_bit            <= 7'b1000000;
                                    track_timer          <= 4'(TRACK_WAIT);
                                    state                <= TRACK;
                                end else if (cal_end) begin
                                    fail_cause <= state == ZERO ? FAIL_SAMPLER : FAIL_TRIM;
                                    state      <= FAIL;
                                end else if (state == ZERO)
                                    sampler_trim <= cal_up ? sampler_trim + 6'd1 : sampler_trim - 6'd1;
                                else
                                    trim <= cal_up ? trim + 6'd1 : trim - 6'd1;
                            end
                        end
                    end

                    // Preset tracking
                    TRACK: begin
                        suppress <= 1'b0;
                        preset   <= track_code | track_bit;
                        if (track_timer != 0)
                            track_timer <= track_timer - 4'd1;
                        else begin
                            track_timer <= 4'(TRACK_WAIT);
                            if (track_bit[0]) begin
                                preset_store[running] <= track_next;
                                for (int r = 0; r < 3; r++)
                                    if (2'(r) != running)
                                        preset_store[r] <= shifted(preset_store[r], preset_store[running], track_next);
                                track_code <= '0;
                                track_bit  <= 7'b1000000;
                            end else begin
                                track_code <= track_next;
                                track_bit  <= track_bit >> 1;
                            end
                        end
                    end

                    FAIL: begin
                        cal_fail  <= 1'b1;
                        loop_hold <= 1'b1;
                        suppress  <= 1'b1;
                    end

                    default: ;
                endcase

                // Search the preset again on a time-out, once
                if (timeout) begin
                    loop_hold <= 1'b1;
                    suppress  <= 1'b1;
                    if (retried) begin
                        fail_cause <= FAIL_ALIGN;
                        state      <= FAIL;
                    end else begin
                        retried       <= 1'b1;
                        searching     <= running;
                        band_searched <= 1'b0;
                        search_step   <= SAR;
                        search_code   <= '0;
                        search_bit    <= 7'b1000000;
                        preset        <= 7'b1000000;
                        compare_start <= 1'b1;
                        state         <= PRESET_SEARCH;
                    end
                end

                // Realign after loss of lock
                if (lost) begin
                    loop_hold <= 1'b1;
                    suppress  <= 1'b0;
                    preset    <= preset_store[running];
                    timer     <= 9'(RELOCK_SETTLE);
                    state     <= SETTLE;
                end

                // Ratio change from stored codes
                if (ratio_request != running && (state == SETTLE || state == ALIGN || detecting)) begin
                    running      <= ratio_request;
                    core_ratio   <= ratio_request;
                    loop_hold    <= 1'b1;
                    delay_select <= '0;
                    band         <= band_store[ratio_request];
                    preset       <= preset_store[ratio_request];
                    trim         <= trim_store[ratio_request];
                    sampler_trim <= strim_store[ratio_request];
                    retried      <= 1'b0;
                    if (codes_valid[ratio_request]) begin
                        suppress <= 1'b0;
                        // Keep the rest of a longer hold, since a change just after enable would cut START_SETTLE short
                        timer    <= (state == SETTLE && timer > 9'(RELOCK_SETTLE)) ? timer : 9'(RELOCK_SETTLE);
                        state    <= SETTLE;
                    end else begin
                        suppress <= 1'b1;
                        state    <= NEXT;
                    end
                end
            end

            // Register writes
            if (reg_write)
                case (reg_addr)
                    4'd1: begin
                        codes_valid <= reg_wdata[2:0];
                        trims_valid <= reg_wdata[5:3];
                    end
                    4'd4, 4'd8, 4'd12:  band_store[reg_addr[3:2] - 2'd1]   <= reg_wdata[3:0];
                    4'd5, 4'd9, 4'd13:  preset_store[reg_addr[3:2] - 2'd1] <= reg_wdata[6:0];
                    4'd6, 4'd10, 4'd14: trim_store[reg_addr[3:2] - 2'd1]   <= reg_wdata[5:0];
                    4'd7, 4'd11, 4'd15: strim_store[reg_addr[3:2] - 2'd1]  <= reg_wdata[5:0];
                    default: ;
                endcase
        end

    // Register reads
    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                4'd0:               reg_rdata <= {state_code, state == TRACK, loop_hold, cal_fail, locked};
                4'd1:               reg_rdata <= {2'b00, trims_valid, codes_valid};
                4'd2:               reg_rdata <= {5'd0, fail_cause};
                4'd3:               reg_rdata <= compare_total;
                4'd4, 4'd8, 4'd12:  reg_rdata <= {4'd0, band_store[reg_addr[3:2] - 2'd1]};
                4'd5, 4'd9, 4'd13:  reg_rdata <= {1'b0, preset_store[reg_addr[3:2] - 2'd1]};
                4'd6, 4'd10, 4'd14: reg_rdata <= {2'b00, trim_store[reg_addr[3:2] - 2'd1]};
                default:            reg_rdata <= {2'b00, strim_store[reg_addr[3:2] - 2'd1]};
            endcase

endmodule
