// Band steps near a rail, blocked until the band-step correction is valid

`timescale 1ns / 1fs

module tb_band_step;

`include "tb_common.svh"

    // band and fine code must reach the DAC on the same clock
    realtime band_moved = 0, fine_jumped = 0;
    logic [5:0] band_last = 6'd32;
    logic [9:0] fine_last = 10'd512;

    always @(posedge clk) begin
        #1;
        if (band != band_last) band_moved = $realtime;
        if (int'(fine) > int'(fine_last) + 100 || int'(fine) < int'(fine_last) - 100) fine_jumped = $realtime;
        band_last = band;
        fine_last = fine;
    end

    initial begin
        logic [31:0] data;
        int fine_before;

        reset_logic();
        fcw_value = 24.515625;
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_PRESET_BAND, 32'd39);
        apb_write(ADDR_PRESET_FINE, 32'(880 * 64));
        apb_read(ADDR_BAND_STEP, data);
        check(data[BAND_STEP_VALID_BIT] == 1'b0, "correction starts invalid");

        // every decision late, so the fine code climbs past 7/8 of its range
        decision_mode = 2;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait_cycles(300);
        check(inj_en == 1'b1, "injecting");
        check(fine > 895, $sformatf("fine code %0d is past 7/8 of its range", fine));
        check(band == 6'd39, "no band step without a valid correction");

        // a valid correction releases the step
        @(negedge clk);
        fine_before = fine;
        apb_write(ADDR_BAND_STEP, 32'h0001_0000 | 32'd300);
        wait_cycles(3);
        check(band == 6'd40, $sformatf("band steps up to %0d", band));
        check(fine < fine_before - 250 && fine > fine_before - 310,
              $sformatf("fine code moves from %0d to %0d", fine_before, fine));
        check(band_moved == fine_jumped && band_moved > 0,
              $sformatf("band moves at %0t and the fine code at %0t", band_moved, fine_jumped));
        wait_cycles(40);
        check(band == 6'd40, "one step only");

        // and downwards near the low rail
        decision_mode = 3;
        wait_cycles(5000);
        check(band == 6'd39 || band == 6'd38, $sformatf("band steps down to %0d", band));
        check(fine >= 120, $sformatf("fine code %0d kept off the low rail", fine));
        finish_test("band_step");
    end

endmodule
