// Real-number model of JORIM around jorim_logic
//
// The model makes the reference, the logic's clock, the TDC decision and div_out
// for the logic, and works out once a reference period where the injected edge,
// the ring's own edge and the divider's edges fall. The ring is a phase
// integrator whose frequency follows the band and fine codes through a dead time
// and a first-order lag, and every injection moves that phase onto the injected
// edge. The DTC and the TDC are the measured curves and offsets of the corner's
// parameter file.

`timescale 1ps / 1fs

module jorim_model #(
    parameter string PARAM_FILE = ""
) (
    // APB of jorim_logic
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    // conditions
    input  real         temp_c,
    input  real         ref_shift_ps,
    input  real         ring_shift_ppm,
    input  real         trim_ps,
    input  real         div_override_mhz,

    // planted errors
    input  real         polarity_error_ps,
    input  real         dtc_gain_error_pct,
    input  int          fine_bit,
    input  real         fine_bit_error_ps,

    // edge recording
    input  logic        record_edges,

    // clocks and the logic's outputs
    output logic        clk,
    output logic        div_out,
    output logic        tdc_q,
    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [11:0] dtc_tap,
    output logic [6:0]  dtc_fine,
    output logic        dtc_s,
    output logic        dtc_trim,
    output logic        inj_en,
    output logic [3:0]  div_p,
    output logic        lock,

    // per reference cycle
    output int          cycle,
    output real         ref_edge_ps,
    output real         inj_edge_ps,
    output real         edge_error_ps,
    output logic        edge_injected,
    output int          half_periods,
    output int          half_periods_expected,
    output int          slips,
    output int          div_periods
);

    localparam int TAPS = 12;
    localparam int FINE_CODES = 128;
    localparam int QUEUE = 64;
    localparam real TDC_RESOLVE_PS = 2000.0;
    // a phase within this many half-periods of a threshold has reached it
    localparam real REACHED = 1.0e-7;

    jorim_logic logic_core (
        .clk, .rst_n, .div_out, .tdc_q,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .band, .fine, .dtc_tap, .dtc_fine, .dtc_s, .dtc_trim, .inj_en, .div_p, .lock
    );

    // corner parameters
    string corner;
    real   fit_temp_c;
    real   tref;
    real   ring_poly [4];
    real   fine_weight;
    real   tc1, tc2;
    real   fine_hz_per_lsb;
    real   step_delay;
    real   step_tau;
    real   mux_offset [2];
    real   tdc_offset [2];
    real   dtc_pedestal;
    real   dtc_tap_ps [TAPS];
    real   dtc_fine_ps [FINE_CODES];

    // parameter file
    function automatic bit is_number(input string text);
        int digits = 0;
        for (int i = 0; i < text.len(); i++) begin
            byte c = text.getc(i);
            if (c >= "0" && c <= "9")
                digits++;
            else if (!(c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
                return 1'b0;
        end
        return digits > 0;
    endfunction

    string tokens [$];

    function automatic void split(input string line);
        string word = "";
        tokens.delete();
        for (int i = 0; i < line.len(); i++) begin
            byte c = line.getc(i);
            if (c == "#")
                break;
            if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
                if (word.len() > 0)
                    tokens.push_back(word);
                word = "";
            end else begin
                word = $sformatf("%s%c", word, c);
            end
        end
        if (word.len() > 0)
            tokens.push_back(word);
    endfunction

    function automatic void read_params(input string path);
        int    handle;
        string line;
        string key;
        int    count;
        int    seen [string];
        string keys [14] = '{"corner", "temp_c", "ref_period_ps", "ring_f_ghz", "ring_fine_weight",
                             "ring_tc_per_k", "ring_fine_hz_per_lsb", "ring_step_delay_ps",
                             "ring_step_tau_ps", "mux_offset_ps", "tdc_offset_ps",
                             "dtc_pedestal_ps", "dtc_tap_ps", "dtc_fine_ps"};
        int    sizes [14] = '{1, 1, 1, 4, 1, 2, 1, 1, 1, 2, 2, 1, TAPS, FINE_CODES};
        real   values [$];

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            split(line);
            if (tokens.size() == 0)
                continue;
            key = tokens[0];
            count = -1;
            foreach (keys[i])
                if (keys[i] == key)
                    count = sizes[i];
            if (count < 0)
                $fatal(1, "model: unknown key %s in %s", key, path);
            if (tokens.size() != count + 1)
                $fatal(1, "model: %s needs %0d values in %s, found %0d", key, count, path, tokens.size() - 1);
            if (seen.exists(key))
                $fatal(1, "model: %s given twice in %s", key, path);
            seen[key] = 1;

            if (key == "corner") begin
                corner = tokens[1];
                continue;
            end
            values.delete();
            for (int i = 1; i < tokens.size(); i++) begin
                if (!is_number(tokens[i]))
                    $fatal(1, "model: %s has an unparsed value '%s' in %s", key, tokens[i], path);
                values.push_back(tokens[i].atoreal());
            end

            case (key)
                "temp_c":               fit_temp_c = values[0];
                "ref_period_ps":        tref = values[0];
                "ring_f_ghz":           for (int i = 0; i < 4; i++) ring_poly[i] = values[i];
                "ring_fine_weight":     fine_weight = values[0];
                "ring_tc_per_k":        begin tc1 = values[0]; tc2 = values[1]; end
                "ring_fine_hz_per_lsb": fine_hz_per_lsb = values[0];
                "ring_step_delay_ps":   step_delay = values[0];
                "ring_step_tau_ps":     step_tau = values[0];
                "mux_offset_ps":        begin mux_offset[0] = values[0]; mux_offset[1] = values[1]; end
                "tdc_offset_ps":        begin tdc_offset[0] = values[0]; tdc_offset[1] = values[1]; end
                "dtc_pedestal_ps":      dtc_pedestal = values[0];
                "dtc_tap_ps":           for (int i = 0; i < TAPS; i++) dtc_tap_ps[i] = values[i];
                "dtc_fine_ps":          for (int i = 0; i < FINE_CODES; i++) dtc_fine_ps[i] = values[i];
                default: ;
            endcase
        end
        $fclose(handle);

        foreach (keys[i])
            if (!seen.exists(keys[i]))
                $fatal(1, "model: %s missing from %s", keys[i], path);
        if (tref <= 0.0 || fine_weight <= 0.0 || step_delay < 0.0 || step_tau < 0.0)
            $fatal(1, "model: ref_period_ps, ring_fine_weight, ring_step_delay_ps or ring_step_tau_ps out of range in %s", path);
    endfunction

    // ring law
    // f(x) in GHz with x = band + fine * fine_weight, scaled for temperature and a
    // planted shift. Phase is counted in ring half-periods, and rising edges sit
    // on even counts.
    real ring_scale;

    function automatic real ring_ghz(input real x);
        return ring_scale * (ring_poly[0] + x * (ring_poly[1] + x * (ring_poly[2] + x * ring_poly[3])));
    endfunction

    // Half-periods over `length` ps while the code relaxes from x0 towards goal.
    // The cubic is expanded about the goal, so each power of the exponential
    // integrates in closed form.
    function automatic real segment_phase(input real x0, input real goal, input real length);
        real d, p0, p1, p2, p3, sum;
        d = x0 - goal;
        p0 = ring_poly[0] + goal * (ring_poly[1] + goal * (ring_poly[2] + goal * ring_poly[3]));
        sum = p0 * length;
        if (step_tau > 0.0 && d != 0.0) begin
            p1 = ring_poly[1] + 2.0 * ring_poly[2] * goal + 3.0 * ring_poly[3] * goal * goal;
            p2 = ring_poly[2] + 3.0 * ring_poly[3] * goal;
            p3 = ring_poly[3];
            sum += p1 * d * step_tau * (1.0 - $exp(-length / step_tau));
            sum += p2 * d * d * step_tau / 2.0 * (1.0 - $exp(-2.0 * length / step_tau));
            sum += p3 * d * d * d * step_tau / 3.0 * (1.0 - $exp(-3.0 * length / step_tau));
        end
        return 2.0e-3 * ring_scale * sum;
    endfunction

    function automatic real segment_code(input real x0, input real goal, input real length);
        if (step_tau <= 0.0)
            return goal;
        return goal + (x0 - goal) * $exp(-length / step_tau);
    endfunction

    // ring state and the code changes still on their way through the dead time
    real ring_time;
    real ring_phase;
    real ring_code;
    real ring_goal;
    real queue_time [QUEUE];
    real queue_code [QUEUE];
    int  queue_head;
    int  queue_count;

    function automatic void push_code(input real at, input real code);
        if (queue_count == QUEUE)
            $fatal(1, "model: more than %0d fine-code changes within the dead time", QUEUE);
        queue_time[(queue_head + queue_count) % QUEUE] = at;
        queue_code[(queue_head + queue_count) % QUEUE] = code;
        queue_count++;
    endfunction

    // phase at time t; with commit the state moves to t
    function automatic real phase_at(input real t, input bit commit);
        real now_t = ring_time, phase = ring_phase, code = ring_code, goal = ring_goal;
        int  used = 0;
        while (used < queue_count && queue_time[(queue_head + used) % QUEUE] <= t) begin
            real at = queue_time[(queue_head + used) % QUEUE];
            if (at > now_t) begin
                phase += segment_phase(code, goal, at - now_t);
                code = segment_code(code, goal, at - now_t);
                now_t = at;
            end
            goal = queue_code[(queue_head + used) % QUEUE];
            if (step_tau <= 0.0)
                code = goal;
            used++;
        end
        if (t > now_t) begin
            phase += segment_phase(code, goal, t - now_t);
            code = segment_code(code, goal, t - now_t);
            now_t = t;
        end
        if (commit) begin
            ring_time = now_t;
            ring_phase = phase;
            ring_code = code;
            ring_goal = goal;
            queue_head = (queue_head + used) % QUEUE;
            queue_count -= used;
        end
        return phase;
    endfunction

    // time at which the phase reaches target, with no injection in between
    function automatic real time_at(input real target);
        real now_t = ring_time, phase = ring_phase, code = ring_code, goal = ring_goal;
        real length, slope, error, gained, stop;
        int  used = 0;
        if (target <= phase + REACHED)
            return now_t;

        // whole segments up to each queued code change
        while (used < queue_count) begin
            stop = queue_time[(queue_head + used) % QUEUE];
            gained = (stop > now_t) ? segment_phase(code, goal, stop - now_t) : 0.0;
            if (phase + gained >= target)
                break;
            if (stop > now_t) begin
                phase += gained;
                code = segment_code(code, goal, stop - now_t);
                now_t = stop;
            end
            goal = queue_code[(queue_head + used) % QUEUE];
            if (step_tau <= 0.0)
                code = goal;
            used++;
        end

        // Newton within the last segment
        length = (target - phase) / (2.0e-3 * ring_ghz(code));
        for (int i = 0; i < 10; i++) begin
            error = phase + segment_phase(code, goal, length) - target;
            slope = 2.0e-3 * ring_ghz(segment_code(code, goal, length));
            length -= error / slope;
            if (length < 0.0)
                length = 0.0;
            if (error < 1.0e-10 && error > -1.0e-10)
                break;
        end
        return now_t + length;
    endfunction

    function automatic real period_now();
        return 1000.0 / ring_ghz(ring_code);
    endfunction

    // DTC
    function automatic real dtc_delay(input logic [11:0] tap_onehot, input logic [6:0] fine_code,
                                      input logic polarity);
        int  tap = 0;
        real variable;
        for (int i = 0; i < TAPS; i++)
            if (tap_onehot[i])
                tap = i;
        variable = (dtc_tap_ps[tap] + dtc_fine_ps[fine_code]) * (1.0 + dtc_gain_error_pct / 100.0);
        if (fine_bit >= 0 && fine_bit < 7 && fine_code[fine_bit])
            variable += fine_bit_error_ps;
        return dtc_pedestal + variable + (polarity ? polarity_error_ps : 0.0);
    endfunction

    // edge file
    int edge_file = 0;

    function automatic void write_edge(input real t);
        string path;
        if (edge_file == 0) begin
            if (!$value$plusargs("edges=%s", path))
                $fatal(1, "model: record_edges set without +edges=FILE");
            edge_file = $fopen(path, "w");
            if (edge_file == 0)
                $fatal(1, "model: cannot write %s", path);
        end
        $fwrite(edge_file, "%.6f\n", t);
    endfunction

    final begin
        if (edge_file != 0)
            $fclose(edge_file);
    end

    // Rising edges are counted on even phase and written in the frame of the
    // recirculating node, where the injected edge sits at the mux's path skew.
    real last_edge;
    real div_target;
    real div_fall_target;
    bit  div_fall_pending;
    real override_rise = 0.0;
    real override_fall = 0.0;

    // decision and codes of the last sampled edge, for traces
    logic edge_early;
    int   edge_s, edge_a, edge_tap, edge_fine;

    // divider edge, with the modulus that the logic sets on it
    task automatic divider_rise();
        div_out = 1'b1;
        #1;
        div_periods = 16 + int'(div_p);
        div_fall_target = div_target + real'(div_periods);
        div_target += 2.0 * real'(div_periods);
        div_fall_pending = 1'b1;
    endtask

    // cycle loop
    initial begin
        string path;
        longint window;
        real   window_start, ref_rise, next_window;
        real   inj_time, sample_time, first_time, q_time;
        real   delay, period, jump_to;
        real   factor, x_command, x_last;
        real   sample_phase, nearest, duty, common;
        real   div_time, fall_time, edge_time, now_t, next_t;
        int    n_now, n_last, expected_now, expected_last;
        bit    injected_last, ref_pending, sample_pending, inject_pending, q_pending;
        bit    q_next;
        logic [11:0] tap_now;
        logic [6:0]  fine_now;
        logic        s_now, trim_now, inj_now;
        int          a_now, big_n;

        path = PARAM_FILE;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "model: no parameter file (+params=FILE)");
        read_params(path);

        clk = 1'b0;
        div_out = 1'b0;
        tdc_q = 1'b0;
        cycle = 0;
        slips = 0;
        half_periods = 0;
        half_periods_expected = 0;
        edge_error_ps = 0.0;
        edge_injected = 1'b0;
        edge_early = 1'b0;
        ref_edge_ps = 0.0;
        inj_edge_ps = 0.0;
        div_periods = 0;

        ring_scale = 1.0;
        ring_phase = 0.0;
        queue_head = 0;
        queue_count = 0;
        last_edge = 0.0;
        div_target = 48.0;
        div_fall_pending = 1'b0;
        div_fall_target = 0.0;
        x_last = -1.0;
        n_last = 0;
        injected_last = 1'b0;
        expected_last = 0;
        common = 0.5 * (mux_offset[0] + mux_offset[1]);
        duty = 0.5 * (mux_offset[1] - mux_offset[0]);

        for (window = 0; ; window++) begin
            // clk rises on the reference's falling edge and the logic moves
            window_start = (real'(window) + 0.5) * tref + ref_shift_ps;
            if (window_start > $realtime)
                #(window_start - $realtime);
            clk = 1'b1;
            #1;

            // the new code reaches the ring after the dead time
            x_command = real'(band) + real'(fine) * fine_weight;
            if (window == 0) begin
                ring_time = $realtime;
                ring_code = x_command;
                ring_goal = x_command;
            end else if (x_command != x_last) begin
                push_code(window_start + step_delay, x_command);
            end
            x_last = x_command;
            void'(phase_at($realtime, 1'b1));
            factor = temp_c - fit_temp_c;
            ring_scale = (1.0 + tc1 * factor + tc2 * factor * factor) * (1.0 + 1.0e-6 * ring_shift_ppm);

            // codes of the next edge k
            tap_now = dtc_tap;
            fine_now = dtc_fine;
            s_now = dtc_s;
            trim_now = dtc_trim;
            inj_now = inj_en;
            a_now = int'(logic_core.half_periods);
            big_n = int'(logic_core.fcw[20:16]);

            ref_rise = window_start + tref / 2.0;
            next_window = window_start + tref;
            delay = dtc_delay(tap_now, fine_now, s_now);
            inj_time = ref_rise + delay;
            sample_time = inj_time + tdc_offset[s_now] + (trim_now ? trim_ps : 0.0);
            first_time = (sample_time < inj_time) ? sample_time : inj_time;
            ref_pending = 1'b1;
            sample_pending = 1'b1;
            inject_pending = inj_now;
            q_pending = 1'b0;
            q_time = next_window;
            jump_to = 0.0;

            // events of this window in time order
            forever begin
                now_t = $realtime;
                next_t = next_window;
                if (ref_pending && ref_rise < next_t) next_t = ref_rise;
                if (sample_pending && first_time < next_t) next_t = first_time;
                if (inject_pending && inj_time < next_t) next_t = inj_time;
                if (q_pending && q_time < next_t) next_t = q_time;

                // edges on the present trajectory come before the next injection
                if (div_override_mhz > 0.0) begin
                    if (override_rise < now_t)
                        override_rise = now_t;
                    div_time = override_rise;
                    fall_time = div_fall_pending ? override_fall : next_window;
                end else begin
                    div_time = time_at(div_target);
                    fall_time = div_fall_pending ? time_at(div_fall_target) : next_window;
                end
                edge_time = record_edges ? time_at(last_edge + 2.0) : next_window;
                if (inject_pending && div_override_mhz <= 0.0 && div_time > inj_time) div_time = next_window;
                if (inject_pending && div_override_mhz <= 0.0 && fall_time > inj_time) fall_time = next_window;
                if (inject_pending && edge_time > inj_time) edge_time = next_window;
                if (div_time < next_t) next_t = div_time;
                if (fall_time < next_t) next_t = fall_time;
                if (edge_time < next_t) next_t = edge_time;

                if (next_t >= next_window)
                    break;
                if (next_t > now_t)
                    #(next_t - now_t);
                void'(phase_at(next_t, 1'b1));

                // ring's rising edges and the divider
                if (ring_phase + REACHED >= last_edge + 2.0) begin
                    if (record_edges && ring_phase + REACHED < last_edge + 4.0)
                        write_edge(next_t);
                    last_edge = 2.0 * $floor((ring_phase + REACHED) / 2.0);
                end
                if (div_override_mhz > 0.0) begin
                    // a fixed div_out for the count-window cases, with the ring's divider held
                    div_target = 2.0 * $floor(ring_phase / 2.0) + 2.0 * real'(16 + int'(div_p));
                    if (div_fall_pending && next_t >= override_fall) begin
                        div_out = 1'b0;
                        div_fall_pending = 1'b0;
                    end
                    if (next_t >= override_rise) begin
                        div_out = 1'b1;
                        div_fall_pending = 1'b1;
                        override_fall = override_rise + 0.5e6 / div_override_mhz;
                        override_rise += 1.0e6 / div_override_mhz;
                    end
                end else begin
                    if (ring_phase + REACHED >= div_target)
                        divider_rise();
                    if (div_fall_pending && ring_phase + REACHED >= div_fall_target) begin
                        div_out = 1'b0;
                        div_fall_pending = 1'b0;
                    end
                end

                if (ref_pending && next_t >= ref_rise) begin
                    clk = 1'b0;
                    ref_pending = 1'b0;
                end

                // TDC sample of edge k against the ring's own edge of polarity s
                if (sample_pending && next_t >= first_time) begin
                    sample_pending = 1'b0;
                    period = period_now();
                    sample_phase = phase_at(sample_time, 1'b0) - (s_now ? 2.0 * duty / period : 0.0);
                    nearest = 2.0 * $floor((sample_phase - real'(s_now)) / 2.0 + 0.5) + real'(s_now);
                    q_next = (nearest < sample_phase) ^ s_now;
                    q_time = sample_time + TDC_RESOLVE_PS;
                    q_pending = 1'b1;

                    n_now = int'(nearest);
                    expected_now = 2 * big_n + a_now;
                    edge_error_ps = (nearest - sample_phase) * period / 2.0 + (sample_time - inj_time);
                    edge_injected = inj_now;
                    edge_early = nearest < sample_phase;
                    edge_s = int'(s_now);
                    edge_a = a_now;
                    edge_tap = $clog2(tap_now);
                    edge_fine = int'(fine_now);
                    ref_edge_ps = ref_rise;
                    inj_edge_ps = inj_time;
                    if (inj_now && injected_last) begin
                        half_periods = n_now - n_last;
                        half_periods_expected = expected_last;
                        if (half_periods != half_periods_expected)
                            slips++;
                    end else begin
                        half_periods = 0;
                        half_periods_expected = 0;
                    end
                    // the ring restarts from the injected edge, moved by the mux's path skew
                    jump_to = nearest + (s_now ? 2.0 * duty / period : 0.0) - 2.0 * common / period;
                    injected_last = inj_now;
                    n_last = n_now;
                    expected_last = expected_now;
                    cycle++;
                end

                if (inject_pending && !sample_pending && next_t >= inj_time) begin
                    inject_pending = 1'b0;
                    ring_phase = jump_to;
                    // the injected edge stands in for the ring's own one
                    if (ring_phase + REACHED >= last_edge + 2.0) begin
                        if (record_edges && ring_phase + REACHED < last_edge + 4.0)
                            write_edge(inj_time + common);
                        last_edge = 2.0 * $floor((ring_phase + REACHED) / 2.0);
                    end
                    if (div_override_mhz <= 0.0 && ring_phase + REACHED >= div_target)
                        divider_rise();
                end

                if (q_pending && next_t >= q_time) begin
                    tdc_q = q_next;
                    q_pending = 1'b0;
                end
            end
        end
    end

endmodule
