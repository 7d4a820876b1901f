// LMS against a timing model with planted DTC gain, ratio and polarity errors

`timescale 1ns / 1fs

module tb_lms;

`include "tb_common.svh"

    // The true DTC has g_true steps a ring period and K_true steps a tap, and a
    // falling ring edge follows a rising one 5 ps late. Each edge is compared with
    // the ring edge that the previous injection started, as the TDC sees it.
    real g_true = 660.0;
    real k_true = 66.0;
    real duty_error = 0.005;   // ns
    bit  timing_model = 0;

    real injected_previous;
    int  s_previous, a_previous;
    bit  have_previous = 0;
    int  edge_index = 0;

    always @(negedge clk) begin
        if (timing_model) begin
            real tv, lsb, delay, injected, ring_edge;
            int tap, s_now;
            tv = 1.0e9 / ring_frequency();
            lsb = tv / g_true;
            tap = 0;
            for (int i = 0; i < 12; i++)
                if (dtc_tap[i]) tap = i;
            delay = (tap * k_true + dtc_fine) * lsb;
            s_now = int'(dtc_s);
            injected = edge_index * TREF + delay;
            if (have_previous && inj_en) begin
                ring_edge = injected_previous + (2 * $floor(fcw_value) + a_previous) * tv / 2.0
                            + duty_error * (s_now - s_previous);
                #2.0;
                tdc_q = s_now[0] ^ (ring_edge < injected);
            end
            injected_previous = injected;
            s_previous = s_now;
            a_previous = int'(dut.modulators.half_periods);
            have_previous = 1;
            edge_index++;
        end
    end

    task automatic run(input real word, input int cycles, output real g, output real k, output real w);
        logic [31:0] data;
        reset_logic();
        have_previous = 0;
        edge_index = 0;
        fcw_value = word;
        apb_write(ADDR_FCW, 32'(int'(word * 65536)));
        apb_write(ADDR_PRESET_G, 32'(600 * 256));
        apb_write(ADDR_PRESET_K, 32'(64 * 64));
        apb_write(ADDR_PRESET_W, 32'd0);
        apb_write(ADDR_PRESET_BAND, 32'd39);
        apb_write(ADDR_PRESET_FINE, 32'(823 * 64));
        decision_mode = -1;
        timing_model = 1;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        wait_cycles(cycles);
        apb_read(ADDR_DTC_GAIN, data);
        g = real'(data[18:0]) / 256.0;
        apb_read(ADDR_DTC_RATIO, data);
        k = real'(data[12:0]) / 64.0;
        apb_read(ADDR_DTC_OFFSET, data);
        w = real'($signed(data[13:0])) / 64.0;
        timing_model = 0;
    endtask

    initial begin
        real g, k, w, w_expected;
        logic [31:0] data;

        run(24.515625, 8000, g, k, w);
        w_expected = duty_error / 2.0 / (1.0e9 / ring_frequency() / g_true);
        $display("24.515625: g %0.2f (true %0.1f), K %0.2f (true %0.1f), w %0.2f (expected %0.2f), fine %0d",
                 g, g_true, k, k_true, w, w_expected, fine);
        check(g > 0.97 * g_true && g < 1.03 * g_true, "g converges to the true gain");
        check(k > k_true - 1.0 && k < k_true + 1.0, "K converges to the true ratio");
        check(w > w_expected - 1.0 && w < w_expected + 1.0, "w converges to half the duty error");
        apb_read(ADDR_STATUS, data);
        check(data[STATUS_CALIBRATION_FAIL_BIT] == 1'b0, "no calibration failure");

        // integer channel: no update at all
        run(24.0, 3000, g, k, w);
        $display("24.0: g %0.2f, K %0.2f, w %0.2f", g, k, w);
        check(g == 600.0 && k == 64.0 && w == 0.0, "updates stop on an integer channel");

        // a polarity error beyond the offset's range can't be calibrated
        duty_error = 0.2;
        run(24.515625, 6000, g, k, w);
        apb_read(ADDR_STATUS, data);
        $display("short DTC: g %0.2f, K %0.2f, w %0.2f, status %0h", g, k, w, data);
        check(data[STATUS_CALIBRATION_FAIL_BIT] == 1'b1, "saturation flags a calibration failure");
        finish_test("lms");
    end

endmodule
