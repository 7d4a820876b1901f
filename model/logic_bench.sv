// Logic bench: jorim_logic's loops closed around the real-number model

`timescale 1ps / 1fs

module logic_bench;
    import jorim_registers_pkg::*;

    localparam real TREF = 10000.0;
    localparam int  W_LIMIT = 127;
    // 10 ms of reference cycles
    localparam int  RAMP_CYCLES = 1000000;

    // model
    `include "model_harness.svh"

    // case bookkeeping
    string case_name = "";
    int    case_checks = 0;
    int    case_failures = 0;
    int    cases = 0;
    int    failures = 0;

    task automatic check(input bit condition, input string what);
        case_checks++;
        if (!condition) begin
            case_failures++;
            $display("  %s miss: %s (cycle %0d)", case_name, what, cycle);
        end
    endtask

    task automatic note(input string what);
        $display("  %s: %s", case_name, what);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        cases++;
        failures += case_failures;
        $display("case %s: %s, %0d of %0d checks failed", case_name,
                 case_failures == 0 ? "PASS" : "FAIL", case_failures, case_checks);
        case_name = "";
    endtask

    // APB, on the falling edge of clk

    function automatic logic [31:0] fixed(input real value, input int bits);
        return 32'(longint'($floor(value * real'(1 << bits) + 0.5)));
    endfunction

    // codes read back from the logic
    typedef struct {
        int  band;
        real fine;
        real g;
        real k;
        real w;
        int  step;
        bit  step_valid;
        bit  calibration_fail;
        bit  search_fail;
        int  state;
        int  count;
    } codes_t;

    task automatic read_codes(output codes_t codes);
        logic [31:0] data;
        apb_read(ADDR_CODES, data);
        codes.band = int'(data[CODES_BAND_LSB +: 6]);
        codes.fine = real'(data[FINE_WIDTH-1:0]) / FINE_SCALE;
        apb_read(ADDR_DTC_GAIN, data);
        codes.g = real'(data[G_WIDTH-1:0]) / G_SCALE;
        apb_read(ADDR_DTC_RATIO, data);
        codes.k = real'(data[K_WIDTH-1:0]) / K_SCALE;
        apb_read(ADDR_DTC_OFFSET, data);
        codes.w = real'($signed(data[W_WIDTH-1:0])) / W_SCALE;
        apb_read(ADDR_BAND_STEP, data);
        codes.step = int'(data[9:0]);
        codes.step_valid = data[BAND_STEP_VALID_BIT];
        apb_read(ADDR_STATUS, data);
        codes.calibration_fail = data[STATUS_CALIBRATION_FAIL_BIT];
        codes.search_fail = data[STATUS_SEARCH_FAIL_BIT];
        codes.state = int'(data[STATUS_STATE_LSB +: 3]);
        apb_read(ADDR_COUNT, data);
        codes.count = int'(data[15:0]);
    endtask

    function automatic string describe(input codes_t codes);
        string text;
        text = $sformatf("band %0d, fine %0.2f, g %0.2f, K %0.2f, w %0.2f, band step %0d",
                         codes.band, codes.fine, codes.g, codes.k, codes.w, codes.step);
        if (!codes.step_valid)
            text = {text, " (not valid)"};
        return text;
    endfunction

    // reset and start
    task automatic reset_all();
        rst_n = 1'b0;
        temp_c = 27.0;
        ref_shift_ps = 0.0;
        ring_shift_ppm = 0.0;
        trim_ps = 0.0;
        div_override_mhz = 0.0;
        polarity_error_ps = 0.0;
        dtc_gain_error_pct = 0.0;
        fine_bit = -1;
        fine_bit_error_ps = 0.0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    task automatic write_presets(input real word, input codes_t presets);
        apb_write(ADDR_FCW, fixed(word, FCW_FRACTION));
        apb_write(ADDR_PRESET_BAND, 32'(presets.band));
        apb_write(ADDR_PRESET_FINE, fixed(presets.fine, FINE_FRACTION));
        apb_write(ADDR_PRESET_G, fixed(presets.g, G_FRACTION));
        apb_write(ADDR_PRESET_K, fixed(presets.k, K_FRACTION));
        apb_write(ADDR_PRESET_W, fixed(presets.w, W_FRACTION) & W_MASK);
        if (presets.step_valid)
            apb_write(ADDR_BAND_STEP, (32'd1 << BAND_STEP_VALID_BIT) | 32'(presets.step));
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_lock(input int limit, output int cycles_taken);
        cycles_taken = 0;
        while (!lock && cycles_taken < limit) begin
            @(posedge clk);
            cycles_taken++;
        end
    endtask

    task automatic wait_inject(input int limit, output int cycles_taken);
        cycles_taken = 0;
        while (!inj_en && cycles_taken < limit) begin
            @(posedge clk);
            cycles_taken++;
        end
    endtask

    // states seen since the last clear
    bit [7:0] states_seen;

    always @(posedge clk)
        states_seen[model.logic_core.state_code] = 1'b1;

    // Every window the logic closes is counted again here from div_out's edges
    // between the same two clock edges. The logic reads through a synchroniser
    // that delays both ends alike, so the two agree within one edge.
    int  div_edges = 0;
    int  window_edges_start = 0;
    bit  window_open = 0;
    int  window_checks = 0;
    int  window_misses = 0;
    int  last_window_count = 0;
    int  last_window_edges = 0;

    always @(posedge div_out)
        div_edges++;

    always @(posedge clk) begin
        #2;
        if (!rst_n) begin
            window_open = 0;
        end else begin
            if (model.logic_core.count_window.done && window_open) begin
                last_window_count = int'(model.logic_core.count_window.count);
                last_window_edges = div_edges - window_edges_start;
                window_checks++;
                if (last_window_count > last_window_edges + 1 || last_window_count < last_window_edges - 1)
                    window_misses++;
                if (case_name != "")
                    check(last_window_count <= last_window_edges + 1 && last_window_count >= last_window_edges - 1,
                          $sformatf("window count %0d against %0d div_out edges", last_window_count,
                                    last_window_edges));
            end
            if (model.logic_core.count_window.opened) begin
                window_edges_start = div_edges;
                window_open = 1;
            end
            if (!model.logic_core.count_window.running && !model.logic_core.count_window.opened)
                window_open = 0;
        end
    end

    // Edge watch over the locked, injected cycles of a case: slips, the edge
    // error's range, and its jump where s changes, after settle_cycles of lock.
    // Injection resets the phase, so a polarity error shows only on the edge
    // after a change of s, as a jump against the steady edges.
    bit  edge_watch = 0;
    int  settle_cycles = 0;
    int  locked_cycles = 0;
    int  watched_cycles = 0;
    int  watched_slips = 0;
    int  previous_slips = 0;
    real error_min, error_max;
    real steady_sum, toggle_sum, toggle_sign_sum;
    int  steady_count;
    int  s_toggles = 0;
    logic previous_s = 1'b0;

    task automatic clear_edge_watch(input int settle);
        settle_cycles = settle;
        locked_cycles = 0;
        watched_cycles = 0;
        watched_slips = 0;
        previous_slips = slips;
        error_min = 1.0e9;
        error_max = -1.0e9;
        steady_sum = 0.0;
        steady_count = 0;
        toggle_sum = 0.0;
        toggle_sign_sum = 0.0;
        s_toggles = 0;
        previous_s = dtc_s;
    endtask

    always @(cycle) begin
        if (edge_watch) begin
            if (lock && edge_injected)
                locked_cycles++;
            else
                locked_cycles = 0;
            if (lock && edge_injected && locked_cycles > settle_cycles) begin
                watched_cycles++;
                watched_slips += slips - previous_slips;
                if (edge_error_ps < error_min) error_min = edge_error_ps;
                if (edge_error_ps > error_max) error_max = edge_error_ps;
                if (dtc_s != previous_s) begin
                    s_toggles++;
                    toggle_sum += dtc_s ? edge_error_ps : -edge_error_ps;
                    toggle_sign_sum += dtc_s ? 1.0 : -1.0;
                end else begin
                    steady_sum += edge_error_ps;
                    steady_count++;
                end
            end
        end
        previous_slips = slips;
        previous_s = dtc_s;
    end

    // mean jump of the edge error where s rises, less where it falls
    function automatic real polarity_jump();
        if (s_toggles == 0 || steady_count == 0)
            return 0.0;
        return (toggle_sum - toggle_sign_sum * steady_sum / real'(steady_count)) / real'(s_toggles);
    endfunction

    // Range-reduction identity in the logic's own units: with its g and K an
    // ideal DTC would give Tref + D[k+1] - D[k] = (2N + a[k]) Tv/2, that is a
    // code step of (a[k]/2 - fraction) g, on every injected edge.
    bit  identity_watch = 0;
    int  identity_edges = 0;
    int  identity_misses = 0;
    real identity_worst = 0.0;
    real previous_code = 0.0;
    int  previous_a = 0;
    bit  have_previous = 0;
    int  parity_misses = 0;
    int  previous_parity = 0;

    always @(cycle) begin
        if (identity_watch && edge_injected) begin
            real g, k, w, code, fraction, error;
            int tap;
            g = real'(model.logic_core.g) / G_SCALE;
            k = real'(model.logic_core.k_ratio) / K_SCALE;
            w = real'($signed(model.logic_core.w)) / W_SCALE;
            fraction = real'(model.logic_core.fcw[FCW_FRACTION-1:0]) / FCW_SCALE;
            tap = 0;
            for (int i = 0; i < 12; i++)
                if (dtc_tap[i]) tap = i;
            code = real'(tap) * k + real'(dtc_fine) - (dtc_s ? w : -w);
            if (have_previous) begin
                error = code - previous_code - (real'(previous_a) / 2.0 - fraction) * g;
                if (error < 0.0) error = -error;
                if (error > identity_worst) identity_worst = error;
                if (error > 1.0) begin
                    identity_misses++;
                    if (identity_misses <= 5)
                        $display("  %s: identity off by %0.2f DTC steps at cycle %0d", case_name, error, cycle);
                end
                if ((previous_parity ^ int'(dtc_s)) != (previous_a & 1))
                    parity_misses++;
                identity_edges++;
            end
            previous_code = code;
            previous_a = int'(model.logic_core.half_periods);
            previous_parity = int'(dtc_s);
            have_previous = 1;
        end else begin
            have_previous = 0;
        end
    end

    // cases
    codes_t converged;
    bit     have_converged = 0;
    real    fine_weight;

    // Cold start: band search, fine search, band-step measurement, then injection
    task automatic cold_start(input real word, input codes_t presets, input int limit,
                              output int lock_cycles, output codes_t codes);
        int injected;
        reset_all();
        apb_write(ADDR_FCW, fixed(word, FCW_FRACTION));
        apb_write(ADDR_PRESET_G, fixed(presets.g, G_FRACTION));
        apb_write(ADDR_PRESET_K, fixed(presets.k, K_FRACTION));
        apb_write(ADDR_PRESET_W, fixed(presets.w, W_FRACTION) & W_MASK);
        states_seen = '0;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_LMS_ENABLE);
        wait_inject(limit, injected);
        wait_lock(limit - injected, lock_cycles);
        lock_cycles += injected;
        read_codes(codes);
    endtask

    task automatic preset_start(input real word, input codes_t presets, input bit lms,
                                input int limit, output int lock_cycles);
        reset_all();
        write_presets(word, presets);
        states_seen = '0;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | (lms ? CONTROL_LMS_ENABLE : 32'd0));
        wait_lock(limit, lock_cycles);
    endtask

    function automatic codes_t reset_presets();
        codes_t presets;
        presets.band = 32;
        presets.fine = 512.0;
        presets.g = 600.0;
        presets.k = 64.0;
        presets.w = 0.0;
        presets.step = 0;
        presets.step_valid = 0;
        return presets;
    endfunction

    function automatic bit near(input real value, input real target, input real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    task automatic case_cold_start();
        codes_t codes;
        int lock_cycles;
        begin_case("cold_start");
        cold_start(24.515625, reset_presets(), 80000, lock_cycles, codes);
        check(states_seen[1] && states_seen[2] && states_seen[3],
              $sformatf("band search, fine search and step measurement seen (states 0x%02h)", states_seen));
        check(lock == 1'b1, $sformatf("locks within 80000 cycles (%0d)", lock_cycles));
        check(codes.step_valid && near(real'(codes.step), 1.0 / fine_weight, 25.0),
              $sformatf("band-step correction %0d against %0.1f fine codes a band", codes.step, 1.0 / fine_weight));
        check(!codes.search_fail, "no search failure");

        // LMS convergence in lock, for the preset cases
        edge_watch = 1;
        clear_edge_watch(0);
        wait_cycles(30000);
        edge_watch = 0;
        read_codes(converged);
        have_converged = lock;
        check(lock == 1'b1 && !converged.calibration_fail, "lock held and no calibration failure");
        check(watched_slips == 0 && watched_cycles > 29000,
              $sformatf("%0d slips in %0d locked cycles", watched_slips, watched_cycles));
        check(near(converged.count, 1024, 1), $sformatf("count %0d in lock", converged.count));
        note($sformatf("locked after %0d cycles, %s", lock_cycles, describe(converged)));
        end_case();
    endtask

    // Preset start from the converged codes, with the reference stepped by 0.35 of a period
    task automatic case_preset_start();
        codes_t codes;
        int lock_cycles, injected;
        begin_case("preset_start");
        reset_all();
        write_presets(24.515625, converged);
        states_seen = '0;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        wait_inject(20, injected);
        check(inj_en == 1'b1, $sformatf("injection on %0d cycles after run", injected));
        wait_cycles(3);
        ref_shift_ps = 0.35 * TREF / 24.515625;
        edge_watch = 1;
        clear_edge_watch(0);
        wait_lock(5000, lock_cycles);
        check(lock == 1'b1, $sformatf("locks within 50 us of injection (%0d cycles)", lock_cycles + 3));
        wait_cycles(4096);
        edge_watch = 0;
        read_codes(codes);
        check(states_seen[7:1] == 7'b0001000, $sformatf("no search (states 0x%02h)", states_seen));
        check(lock == 1'b1 && watched_slips == 0, $sformatf("lock held, %0d slips", watched_slips));
        check(s_toggles > 1000, $sformatf("s toggles %0d times in %0d cycles", s_toggles, watched_cycles));
        check(!codes.calibration_fail, "no calibration failure");
        note($sformatf("locked %0d cycles after injection, edge error %0.1f to %0.1f ps",
                       lock_cycles + 3, error_min, error_max));
        end_case();
    endtask

    // Band step in lock: the ring drifts slower until the fine code passes 7/8 of its range
    task automatic band_step_run(input int limit, output int steps, output real fine_jump,
                                 output real step_error);
        int  band_before;
        real fine_before, error_before, worst;
        steps = 0;
        fine_jump = 0.0;
        step_error = 0.0;
        for (int c = 0; c < limit && steps == 0; c++) begin
            @(posedge clk);
            ring_shift_ppm -= 1.0;
            band_before = band;
            fine_before = real'(model.logic_core.fine_code) / FINE_SCALE;
            error_before = edge_error_ps;
            #2;
            if (band != band_before) begin
                steps++;
                // the fine loop takes the shift a clock after the band
                @(posedge clk);
                #2;
                fine_jump = real'(model.logic_core.fine_code) / FINE_SCALE - fine_before;
                // largest change of the edge error over the next 64 edges
                worst = 0.0;
                repeat (64) begin
                    @(cycle);
                    if (edge_error_ps - error_before > worst) worst = edge_error_ps - error_before;
                    if (error_before - edge_error_ps > worst) worst = error_before - edge_error_ps;
                end
                step_error = worst;
            end
        end
    endtask

    task automatic case_band_step_lock();
        codes_t codes;
        int lock_cycles, steps, band_before;
        real fine_jump, step_error;
        begin_case("band_step_lock");
        cold_start(24.515625, reset_presets(), 80000, lock_cycles, codes);
        check(lock == 1'b1 && codes.step_valid, "locked with a measured correction");
        band_before = band;
        edge_watch = 1;
        clear_edge_watch(0);
        band_step_run(60000, steps, fine_jump, step_error);
        wait_cycles(2048);
        edge_watch = 0;
        check(steps == 1 && band == band_before + 1, $sformatf("band steps from %0d to %0d", band_before, band));
        check(near(fine_jump, -real'(codes.step), 0.5),
              $sformatf("fine code moves by %0.2f with the correction %0d", fine_jump, codes.step));
        check(step_error < 40.0, $sformatf("edge error moves %0.1f ps after the step", step_error));
        check(lock == 1'b1 && watched_slips == 0, $sformatf("lock held, %0d slips", watched_slips));
        note($sformatf("band %0d to %0d at %0.0f ppm, edge error moved %0.1f ps",
                       band_before, band, ring_shift_ppm, step_error));
        end_case();
    endtask

    // Band step after a preset start, with the correction from the presets alone
    task automatic case_band_step_preset();
        codes_t codes;
        int lock_cycles, steps;
        real fine_jump, step_error;
        begin_case("band_step_preset");
        preset_start(24.515625, converged, 1, 5000, lock_cycles);
        check(lock == 1'b1, $sformatf("preset start locks (%0d cycles)", lock_cycles));
        edge_watch = 1;
        clear_edge_watch(0);
        band_step_run(60000, steps, fine_jump, step_error);
        wait_cycles(2048);
        edge_watch = 0;
        read_codes(codes);
        check(states_seen[7:1] == 7'b0001000, $sformatf("no search (states 0x%02h)", states_seen));
        check(steps == 1 && band == converged.band + 1,
              $sformatf("band steps from %0d to %0d", converged.band, band));
        check(near(fine_jump, -real'(converged.step), 0.5),
              $sformatf("fine code moves by %0.2f with the preset correction %0d", fine_jump, converged.step));
        check(step_error < 40.0, $sformatf("edge error moves %0.1f ps after the step", step_error));
        check(lock == 1'b1 && watched_slips == 0, $sformatf("lock held, %0d slips", watched_slips));
        note($sformatf("band %0d to %0d at %0.0f ppm, edge error moved %0.1f ps",
                       converged.band, band, ring_shift_ppm, step_error));
        end_case();
    endtask

    // Loss of lock after a 4 % drop of the ring, then a restart through the searches
    task automatic case_loss_restart();
        codes_t codes;
        int lock_cycles, lost, relock;
        begin_case("loss_restart");
        preset_start(24.515625, converged, 1, 5000, lock_cycles);
        check(lock == 1'b1, "preset start locks");
        wait_cycles(1000);
        states_seen = '0;
        ring_shift_ppm = -40000.0;
        lost = 0;
        while (lock && lost < 5000) begin
            @(posedge clk);
            lost++;
        end
        check(lock == 1'b0, $sformatf("lock lost within 5000 cycles (%0d)", lost));
        wait_lock(90000, relock);
        read_codes(codes);
        check(states_seen[1] && states_seen[2], $sformatf("searches run again (states 0x%02h)", states_seen));
        check(lock == 1'b1, $sformatf("relocks within 90000 cycles (%0d)", relock));
        check(codes.band > converged.band || (codes.band == converged.band && codes.fine > converged.fine + 200.0),
              $sformatf("codes move up for the slower ring: %s", describe(codes)));
        check(!codes.search_fail, "no search failure");
        wait_cycles(2100);
        read_codes(codes);
        check(lock == 1'b1 && near(codes.count, 1024, 1), $sformatf("lock held, count %0d", codes.count));
        note($sformatf("lost %0d cycles after the drop, relocked %0d cycles later", lost, relock));
        end_case();
    endtask

    // Channel change in lock: lock drops at once, g is rescaled, the new channel locks
    task automatic case_channel_change();
        codes_t old_codes, codes;
        int lock_cycles, relock;
        real g_expected;
        bit dropped;
        begin_case("channel_change");
        preset_start(24.515625, converged, 1, 5000, lock_cycles);
        check(lock == 1'b1, "preset start locks");
        wait_cycles(2000);

        // LMS held while g is read, so that only the rescale moves it
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        read_codes(old_codes);
        states_seen = '0;
        apb_write(ADDR_FCW, fixed(24.984375, FCW_FRACTION));
        @(posedge clk);
        #2;
        dropped = lock == 1'b0;
        wait_cycles(100);
        read_codes(codes);
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        check(dropped, "lock dropped on the clock after the write");
        check(states_seen[5], "rescale state seen");
        g_expected = old_codes.g * 24.515625 / 24.984375;
        check(near(codes.g, g_expected, 0.01),
              $sformatf("g rescaled from %0.3f to %0.3f, expected %0.3f", old_codes.g, codes.g, g_expected));
        edge_watch = 1;
        clear_edge_watch(64);
        wait_lock(90000, relock);
        check(lock == 1'b1, $sformatf("new channel locks within 90000 cycles (%0d)", relock));
        wait_cycles(3000);
        edge_watch = 0;
        read_codes(codes);
        check(lock == 1'b1 && watched_slips == 0 && near(codes.count, 1024, 1),
              $sformatf("lock held, %0d slips, count %0d", watched_slips, codes.count));
        check(s_toggles > 10, $sformatf("s toggles %0d times at 24.984375", s_toggles));
        note($sformatf("relocked %0d cycles after the write, %s", relock, describe(codes)));
        end_case();
    endtask

    // A polarity error beyond w's range: w saturates and the failure is flagged.
    // w reaches 127 DTC steps, about 83 ps a side at typical, so 180 ps of error
    // plus the ring's own duty error can't be cancelled.
    task automatic case_calibration_fail();
        codes_t codes;
        int start, flagged;
        logic [31:0] data;
        begin_case("calibration_fail");
        reset_all();
        write_presets(24.515625, converged);
        polarity_error_ps = 180.0;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        start = cycle;
        data = 32'd0;
        while (!data[STATUS_CALIBRATION_FAIL_BIT] && cycle - start < 40000) begin
            wait_cycles(64);
            apb_read(ADDR_STATUS, data);
        end
        flagged = cycle - start;
        read_codes(codes);
        check(codes.calibration_fail, $sformatf("calibration failure flagged (%0d cycles)", flagged));
        check(codes.g == 64.0 || codes.g == 2048.0 - 1.0 / G_SCALE || codes.k == 32.0 || codes.k == 96.0
              || codes.w == -real'(W_LIMIT) || codes.w == real'(W_LIMIT),
              $sformatf("a parameter held at its limit: %s", describe(codes)));
        wait_cycles(2000);
        apb_read(ADDR_STATUS, data);
        check(data[STATUS_CALIBRATION_FAIL_BIT] == 1'b1, "failure flag stays set");
        note($sformatf("flagged after about %0d cycles, %s", flagged, describe(codes)));
        end_case();
    endtask

    // DR10: div_out forced to a fixed frequency, the count of every window against it
    task automatic case_div_count(input real mhz);
        codes_t codes;
        int windows, misses, start_misses, start_checks, lowest, highest;
        real expected;
        begin_case($sformatf("div_count_%0d", int'(mhz)));
        reset_all();
        write_presets(24.515625, converged);
        div_override_mhz = mhz;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        expected = 1024.0 * mhz / 100.0;
        windows = 0;
        misses = 0;
        lowest = 1 << 30;
        highest = -1;
        start_misses = window_misses;
        start_checks = window_checks;
        while (windows < 6) begin
            @(posedge clk);
            #3;
            if (model.logic_core.count_window.done) begin
                int count;
                count = int'(model.logic_core.count_window.count);
                windows++;
                if (count < lowest) lowest = count;
                if (count > highest) highest = count;
                if (real'(count) < expected - 1.0 || real'(count) > expected + 1.0)
                    misses++;
            end
        end
        read_codes(codes);
        check(misses == 0, $sformatf("%0d of %0d windows outside %0.2f +-1 (counts %0d to %0d)",
                                     misses, windows, expected, lowest, highest));
        check(real'(codes.count) >= expected - 1.0 && real'(codes.count) <= expected + 1.0,
              $sformatf("COUNT reads %0d, expected %0.2f", codes.count, expected));
        check(window_misses == start_misses && window_checks > start_checks,
              "every window agrees with div_out's own edges");
        check(mhz == 100.0 || lock == 1'b0, "no lock at a wrong div_out frequency");
        note($sformatf("counts %0d to %0d over %0d windows, expected %0.2f", lowest, highest, windows, expected));
        end_case();
    endtask

    // Presets for another channel: a cold start there with the converged g, K and w
    task automatic channel_codes(input real word, output codes_t codes, output bit locked);
        codes_t presets;
        int lock_cycles;
        presets = converged;
        presets.g = converged.g * 24.515625 / word;
        cold_start(word, presets, 90000, lock_cycles, codes);
        locked = lock;
        codes.g = real'(fixed(presets.g, G_FRACTION)) / G_SCALE;
        codes.k = real'(fixed(presets.k, K_FRACTION)) / K_SCALE;
        codes.w = real'($signed(fixed(presets.w, W_FRACTION))) / W_SCALE;
    endtask

    // linear temperature ramp, one step a reference cycle
    task automatic temperature_ramp(input real from, input real to, input int count, output int losses);
        bit was_locked;
        losses = 0;
        was_locked = lock;
        for (int c = 0; c < count; c++) begin
            @(posedge clk);
            temp_c = from + (to - from) * real'(c) / real'(count);
            if (was_locked && !lock) losses++;
            was_locked = lock;
        end
    endtask

    // DR11: a planted 5 ps polarity error and 10 % DTC gain error, trimmed by the
    // LMS over the 10 ms ramp from -40 to 125 C
    task automatic case_dr11(input real word);
        codes_t presets, codes;
        int lock_cycles, losses;
        bit locked, integer_channel;
        real g_true, jump_before, jump_after, fine_start;
        integer_channel = word == $floor(word);
        begin_case($sformatf("dr11_%0.3f", word));
        channel_codes(word, presets, locked);
        check(locked, "cold start at the channel locks");

        // polarity jump with the unplanted DTC, as a reference
        preset_start(word, presets, 0, 5000, lock_cycles);
        edge_watch = 1;
        clear_edge_watch(64);
        wait_cycles(4000);
        jump_before = polarity_jump();

        reset_all();
        temp_c = -40.0;
        write_presets(word, presets);
        polarity_error_ps = 5.0;
        dtc_gain_error_pct = 10.0;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        wait_lock(5000, lock_cycles);
        check(lock == 1'b1, $sformatf("locks with the planted errors at -40 C (%0d cycles)", lock_cycles));
        fine_start = real'(model.logic_core.fine_code) / FINE_SCALE;
        clear_edge_watch(64);
        temperature_ramp(-40.0, 125.0, RAMP_CYCLES, losses);
        edge_watch = 0;
        read_codes(codes);
        check(lock == 1'b1 && losses == 0 && watched_slips == 0,
              $sformatf("lock held over the ramp, %0d losses, %0d slips", losses, watched_slips));
        check(!codes.calibration_fail, "no calibration failure");
        if (integer_channel) begin
            check(codes.g == presets.g && codes.k == presets.k && codes.w == presets.w,
                  $sformatf("g, K and w stay put on an integer channel: %s", describe(codes)));
            note($sformatf("%s, fine from %0.2f at -40 C", describe(codes), fine_start));
        end else begin
            // held at 125 C, once the LMS has settled
            clear_edge_watch(0);
            edge_watch = 1;
            wait_cycles(50000);
            edge_watch = 0;
            jump_after = polarity_jump();
            check(s_toggles >= 100, $sformatf("%0d changes of s at 125 C", s_toggles));
            g_true = presets.g / 1.1;
            check(near(codes.g, g_true, 0.03 * g_true),
                  $sformatf("g %0.2f within 3 %% of %0.2f", codes.g, g_true));
            check(near(jump_after, jump_before, 1.5),
                  $sformatf("polarity jump %0.2f ps against %0.2f ps without the planted errors",
                            jump_after, jump_before));
            note($sformatf("%s, fine from %0.2f at -40 C, polarity jump %0.2f ps (%0.2f unplanted)",
                           describe(codes), fine_start, jump_after, jump_before));
        end
        end_case();
    endtask

    // DR11: an integer channel with the fine code forced up by a temperature ramp
    task automatic case_integer_ramp();
        codes_t presets, codes;
        int lock_cycles, losses;
        bit locked;
        real fine_start;
        begin_case("dr11_integer_ramp");
        channel_codes(24.0, presets, locked);
        check(locked, "cold start at 24.0 locks");
        preset_start(24.0, presets, 1, 5000, lock_cycles);
        check(lock == 1'b1, "preset start locks");
        fine_start = real'(model.logic_core.fine_code) / FINE_SCALE;
        edge_watch = 1;
        clear_edge_watch(0);
        temperature_ramp(27.0, 125.0, 100000, losses);
        edge_watch = 0;
        read_codes(codes);
        check(codes.fine - fine_start > 100.0,
              $sformatf("fine code ramps from %0.2f to %0.2f", fine_start, codes.fine));
        check(codes.g == presets.g && codes.k == presets.k && codes.w == presets.w,
              $sformatf("g, K and w stay put: %s", describe(codes)));
        check(!codes.calibration_fail, "no calibration failure");
        check(losses == 0 && lock == 1'b1 && watched_slips == 0,
              $sformatf("lock held over the ramp, %0d losses, %0d slips", losses, watched_slips));
        note($sformatf("fine %0.2f to %0.2f over 27 to 125 C", fine_start, codes.fine));
        end_case();
    endtask

    // DR4: the identity on every injected edge, with g, K and w held
    task automatic case_identity(input real word);
        codes_t presets, codes;
        int lock_cycles;
        bit locked;
        begin_case($sformatf("identity_%0.6f", word));
        channel_codes(word, presets, locked);
        check(locked, "cold start at the channel locks");
        preset_start(word, presets, 0, 5000, lock_cycles);
        check(lock == 1'b1, $sformatf("preset start locks (%0d cycles)", lock_cycles));
        identity_edges = 0;
        identity_misses = 0;
        parity_misses = 0;
        identity_worst = 0.0;
        identity_watch = 1;
        edge_watch = 1;
        clear_edge_watch(0);
        wait_cycles(8192);
        identity_watch = 0;
        edge_watch = 0;
        check(identity_edges > 8000 && identity_misses == 0,
              $sformatf("identity within one DTC step on %0d of %0d edges, worst %0.3f",
                        identity_edges - identity_misses, identity_edges, identity_worst));
        check(parity_misses == 0, $sformatf("s flips on odd a[k], %0d misses", parity_misses));
        check(lock == 1'b1 && watched_slips == 0 && watched_cycles > 8000,
              $sformatf("lock held, %0d slips in %0d cycles", watched_slips, watched_cycles));
        check(error_max - error_min < 0.1 * TREF / word,
              $sformatf("edge error within %0.1f to %0.1f ps", error_min, error_max));
        note($sformatf("worst identity error %0.3f DTC steps, edge error %0.1f to %0.1f ps",
                       identity_worst, error_min, error_max));
        end_case();
    endtask

    initial begin
        // the model reads its parameter file at time zero
        #1;
        fine_weight = model.fine_weight;

        case_cold_start();
        if (!have_converged) begin
            // the later cases start from the reset presets and fail on their own checks
            converged = reset_presets();
            note("no converged codes");
        end
        case_preset_start();
        case_band_step_lock();
        case_band_step_preset();
        case_loss_restart();
        case_channel_change();
        case_calibration_fail();
        case_div_count(64.0);
        case_div_count(100.0);
        case_div_count(190.0);
        case_dr11(24.01);
        case_dr11(24.002);
        case_dr11(20.0);
        case_integer_ramp();
        case_identity(24.515625);
        case_identity(24.984375);

        $display("logic.cases = %0d", cases);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
