// Range-reduction identity at 24.515625 and 24.984375

`timescale 1ns / 1fs

module tb_identity;

`include "tb_common.svh"

    // An ideal DTC with Tv/g a step and K steps a tap, the logic's own g and K.
    // Removing the polarity offset, every pair of edges must satisfy
    // Tref + D[k+1] - D[k] = (2N + a[k])*Tv/2 within one DTC step.
    task automatic run_channel(input logic [20:0] word, input int cycles);
        logic [31:0] data;
        real g, k_ratio, w, fraction, code, previous_code, step, a_real, error;
        int tap, a, previous_a, previous_s, a_sum, edges, a_mismatches;
        real worst;

        reset_logic();
        fcw_value = real'(word) / 65536.0;
        decision_mode = 1;
        apb_write(ADDR_FCW, {11'd0, word});
        apb_write(ADDR_PRESET_G, 32'(int'(600.5 * 256)));
        apb_write(ADDR_PRESET_K, 32'(int'(64.25 * 64)));
        apb_write(ADDR_PRESET_W, 32'(int'(3.25 * 64)));
        apb_write(ADDR_PEDESTAL, 32'd40);
        apb_write(ADDR_PRESET_BAND, 32'd32);
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait_cycles(8);

        apb_read(ADDR_DTC_GAIN, data);
        g = real'(data[18:0]) / 256.0;
        apb_read(ADDR_DTC_RATIO, data);
        k_ratio = real'(data[12:0]) / 64.0;
        apb_read(ADDR_DTC_OFFSET, data);
        w = real'($signed(data[13:0])) / 64.0;
        check(g == 600.5 && k_ratio == 64.25 && w == 3.25, "presets reach g, K and w");

        fraction = fcw_value - $floor(fcw_value);
        worst = 0.0;
        a_sum = 0;
        edges = 0;
        a_mismatches = 0;
        previous_s = -1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge clk);
            tap = 0;
            for (int i = 0; i < 12; i++)
                if (dtc_tap[i]) tap = i;
            check($onehot(dtc_tap), "one-hot tap");
            code = tap * k_ratio + dtc_fine - (dtc_s ? w : -w);
            if (previous_s >= 0) begin
                // a[k] from the identity, then the residual in DTC steps
                step = code - previous_code;
                a_real = 2.0 * fraction + 2.0 * step / g;
                a = int'($floor(a_real + 0.5));
                error = (fraction - a / 2.0) * g + step;
                if (error < 0) error = -error;
                if (error > worst) worst = error;
                check(error <= 1.0, $sformatf("identity within one step, error %0.3f", error));
                check(a >= 0 && a <= 2, "a[k] in 0..2");
                check((previous_s ^ int'(dtc_s)) == (a & 1), "s flips on odd a[k]");
                if (a != previous_a) a_mismatches++;
                a_sum += a;
                edges++;
            end
            previous_code = code;
            previous_s = int'(dtc_s);
            previous_a = int'(dut.modulators.half_periods);
        end

        check(a_mismatches == 0, "a[k] matches the modulator's own count");
        error = a_sum - 2.0 * fraction * edges;
        check(error <= 1.0 && error >= -1.0,
              $sformatf("half-period count %0d against %0.2f", a_sum, 2.0 * fraction * edges));
        $display("FCW %0.6f: %0d edges, worst identity error %0.3f DTC steps, %0d half-periods",
                 fcw_value, edges, worst, a_sum);
    endtask

    initial begin
        run_channel(21'(int'(24.515625 * 65536)), 400);
        run_channel(21'(int'(24.984375 * 65536)), 400);
        finish_test("identity");
    end

endmodule
