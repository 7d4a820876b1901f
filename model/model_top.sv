// Model runs for the rows: one start, an optional phase step, temperature ramp and edge record

`timescale 1ps / 1fs

module model_top;
    import jorim_registers_pkg::*;

    `include "model_harness.svh"

    function automatic real real_arg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    function automatic int int_arg(input string name, input int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value))
            return value;
        return fallback;
    endfunction

    // run settings
    real fcw_value;
    bit  preset_start;
    int  cycles, step_after, ramp_start, ramp_cycles, edges_after_lock, edges_cycles;
    real step_ps, temp_start, temp_stop;
    int  trace_file = 0;

    // run figures
    int  inj_cycle = -1, lock_cycle = -1, lock_losses = 0, band_steps = 0;
    int  ramp_slips = 0, ramp_losses = 0, ramp_band_steps = 0, edges_start = -1;
    real inj_time_ps = -1.0, lock_time_ps = -1.0;
    real step_error_ps = 0.0, previous_error_ps = 0.0;
    real ramp_error_max = -1.0e9, ramp_error_min = 1.0e9;
    int  trim_on_cycle = -1, trim_off_cycle = -1;
    int  previous_slips = 0;
    logic previous_lock = 1'b0, previous_inj = 1'b0, previous_trim = 1'b0;
    logic [5:0] previous_band = 6'd0;

    // per reference cycle
    always @(cycle) begin
        int c;
        bit in_ramp;

        c = cycle;
        if (inj_en && !previous_inj && inj_cycle < 0) begin
            inj_cycle = c;
            inj_time_ps = inj_edge_ps;
        end
        if (lock && !previous_lock && lock_cycle < 0) begin
            lock_cycle = c;
            lock_time_ps = ref_edge_ps;
        end
        if (!lock && previous_lock)
            lock_losses++;
        if (dtc_trim && !previous_trim && trim_on_cycle < 0)
            trim_on_cycle = c;
        if (!dtc_trim && previous_trim && trim_off_cycle < 0)
            trim_off_cycle = c;

        // phase step at the reference
        if (inj_cycle >= 0 && c == inj_cycle + step_after)
            ref_shift_ps = step_ps;
        if (inj_cycle >= 0 && c == inj_cycle + step_after + 1)
            step_error_ps = edge_error_ps - previous_error_ps;

        // temperature ramp from ramp_start cycles after injection-on
        in_ramp = inj_cycle >= 0 && ramp_cycles > 0 && c > inj_cycle + ramp_start
                  && c <= inj_cycle + ramp_start + ramp_cycles;
        if (inj_cycle >= 0 && ramp_cycles > 0) begin
            if (c <= inj_cycle + ramp_start)
                temp_c = temp_start;
            else if (in_ramp)
                temp_c = temp_start + (temp_stop - temp_start) * real'(c - inj_cycle - ramp_start) / real'(ramp_cycles);
        end
        if (in_ramp) begin
            ramp_slips += slips - previous_slips;
            if (!lock && previous_lock)
                ramp_losses++;
            if (band != previous_band)
                ramp_band_steps++;
            if (edge_error_ps > ramp_error_max) ramp_error_max = edge_error_ps;
            if (edge_error_ps < ramp_error_min) ramp_error_min = edge_error_ps;
        end
        if (inj_en && previous_inj && band != previous_band)
            band_steps++;

        // edge record after lock
        if (edges_cycles > 0 && lock_cycle >= 0 && edges_start < 0 && c == lock_cycle + edges_after_lock) begin
            edges_start = c;
            record_edges = 1'b1;
        end
        if (edges_start >= 0 && c == edges_start + edges_cycles)
            record_edges = 1'b0;

        if (trace_file != 0)
            $fwrite(trace_file, "%0d %0d %0d %0d %0d %0.4f %0d %0d %0.4f %0d %0d %0d %0d %0.4f %0.4f %0.4f %0d %0d %0.3f\n",
                    c, edge_injected, model.edge_s, model.edge_a, band,
                    real'(model.logic_core.fine_code) / FINE_SCALE, model.edge_tap, model.edge_fine, edge_error_ps,
                    model.edge_early, lock, half_periods, half_periods_expected,
                    real'(model.logic_core.g) / G_SCALE, real'(model.logic_core.k_ratio) / K_SCALE,
                    real'($signed(model.logic_core.w)) / W_SCALE, div_periods, slips, temp_c);

        previous_slips = slips;
        previous_lock = lock;
        previous_inj = inj_en;
        previous_trim = dtc_trim;
        previous_band = band;
        previous_error_ps = edge_error_ps;
    end

    initial begin
        string start_mode, trace_path;
        logic [31:0] data;
        real  value;
        int   window_length, loop_gain, trim_on, trim_off;

        if (!$value$plusargs("fcw=%f", fcw_value))
            $fatal(1, "model_top: +fcw=VALUE is required");
        if (!$value$plusargs("start=%s", start_mode))
            start_mode = "cold";
        if (start_mode != "cold" && start_mode != "preset")
            $fatal(1, "model_top: +start must be cold or preset, not %s", start_mode);
        preset_start = (start_mode == "preset");
        cycles = int_arg("cycles", 20000);
        step_ps = real_arg("step_ps", 0.0);
        step_after = int_arg("step_after", 3);
        temp_start = real_arg("temp", 27.0);
        temp_stop = real_arg("temp_stop", temp_start);
        ramp_start = int_arg("ramp_start", 0);
        ramp_cycles = int_arg("ramp_cycles", 0);
        edges_after_lock = int_arg("edges_after_lock", 0);
        edges_cycles = int_arg("edges_cycles", 0);
        polarity_error_ps = real_arg("polarity_error_ps", 0.0);
        dtc_gain_error_pct = real_arg("dtc_gain_error_pct", 0.0);
        fine_bit = int_arg("fine_bit", -1);
        fine_bit_error_ps = real_arg("fine_bit_error_ps", 0.0);
        ring_shift_ppm = real_arg("ring_shift_ppm", 0.0);
        trim_ps = real_arg("trim_ps", 0.0);
        temp_c = temp_start;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0)
                $fatal(1, "model_top: cannot write %s", trace_path);
        end

        // reset, registers, start
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        apb_write(ADDR_FCW, 32'(longint'(fcw_value * FCW_SCALE + 0.5)));
        if ($value$plusargs("g=%f", value)) apb_write(ADDR_PRESET_G, 32'(longint'(value * G_SCALE + 0.5)));
        if ($value$plusargs("k=%f", value)) apb_write(ADDR_PRESET_K, 32'(longint'(value * K_SCALE + 0.5)));
        if ($value$plusargs("w=%f", value)) apb_write(ADDR_PRESET_W, 32'(longint'($floor(value * W_SCALE + 0.5))) & W_MASK);
        if ($value$plusargs("band=%f", value)) apb_write(ADDR_PRESET_BAND, 32'(longint'(value)));
        if ($value$plusargs("fine=%f", value)) apb_write(ADDR_PRESET_FINE, 32'(longint'(value * FINE_SCALE + 0.5)));
        if ($value$plusargs("band_step=%f", value)) apb_write(ADDR_BAND_STEP, (32'd1 << BAND_STEP_VALID_BIT) | 32'(longint'(value)));
        if ($value$plusargs("window=%d", window_length)) apb_write(ADDR_WINDOW, 32'(window_length));
        if ($value$plusargs("loop_gain=%h", loop_gain)) apb_write(ADDR_LOOP_GAIN, 32'(loop_gain));
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_LMS_ENABLE | (preset_start ? CONTROL_START_PRESET : 32'd0));

        // TDC clock trim out and back, in cycles after injection-on
        trim_on = int_arg("trim_on", -1);
        trim_off = int_arg("trim_off", -1);
        if (trim_on >= 0) begin
            wait (inj_cycle >= 0 && cycle >= inj_cycle + trim_on);
            apb_write(ADDR_TRIM, 32'd1);
            if (trim_off >= 0) begin
                wait (cycle >= inj_cycle + trim_off);
                apb_write(ADDR_TRIM, 32'd0);
            end
        end

        wait (cycle >= cycles);

        // figures
        $display("run.cycles = %0d", cycle);
        $display("run.inj_cycle = %0d", inj_cycle);
        $display("run.lock_cycle = %0d", lock_cycle);
        $display("run.lock_us = %0.4f", (lock_time_ps >= 0.0 && inj_time_ps >= 0.0)
                 ? (lock_time_ps - inj_time_ps) * 1.0e-6 : -1.0);
        $display("run.lock_losses = %0d", lock_losses);
        $display("run.band_steps = %0d", band_steps);
        $display("run.slips = %0d", slips);
        $display("run.step_error_ps = %0.3f", step_error_ps);
        $display("run.ramp_slips = %0d", ramp_slips);
        $display("run.ramp_losses = %0d", ramp_losses);
        $display("run.ramp_band_steps = %0d", ramp_band_steps);
        $display("run.ramp_error_min_ps = %0.3f", ramp_error_min);
        $display("run.ramp_error_max_ps = %0.3f", ramp_error_max);
        $display("run.edges_start = %0d", edges_start);
        $display("run.trim_on_cycle = %0d", trim_on_cycle);
        $display("run.trim_off_cycle = %0d", trim_off_cycle);
        $display("run.final_lock = %0d", lock);

        apb_read(ADDR_STATUS, data);
        $display("run.status = %0d", data);
        apb_read(ADDR_CODES, data);
        $display("run.band = %0d", data[CODES_BAND_LSB +: 6]);
        $display("run.fine = %0.6f", real'(data[FINE_WIDTH-1:0]) / FINE_SCALE);
        apb_read(ADDR_DTC_GAIN, data);
        $display("run.g = %0.6f", real'(data[G_WIDTH-1:0]) / G_SCALE);
        apb_read(ADDR_DTC_RATIO, data);
        $display("run.k = %0.6f", real'(data[K_WIDTH-1:0]) / K_SCALE);
        apb_read(ADDR_DTC_OFFSET, data);
        $display("run.w = %0.6f", real'($signed(data[W_WIDTH-1:0])) / W_SCALE);
        apb_read(ADDR_BAND_STEP, data);
        $display("run.band_step = %0d", data[9:0]);
        $display("run.band_step_valid = %0d", data[BAND_STEP_VALID_BIT]);
        apb_read(ADDR_COUNT, data);
        $display("run.count = %0d", data[15:0]);
        $display("run.done = 1");

        if (trace_file != 0)
            $fclose(trace_file);
        $finish;
    end

endmodule
