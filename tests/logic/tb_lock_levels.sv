// Lock on a near-integer channel whose locked fine code sits at one level for each polarity

`timescale 1ns / 1fs

module tb_lock_levels;

`include "tb_common.svh"

    // locked codes for s = 0 and s = 1, as at slow where the TDC's two offsets lie 7.4 LSB apart
    localparam int LEVEL_LOW = 756;
    int level_step = 8;
    int lowest = 1023, highest = 0;
    bit watch = 0;

    // the decision follows the code against the level of the polarity applied
    always @(negedge clk) begin
        logic s_applied;
        int   target;
        s_applied = dtc_s;
        target = LEVEL_LOW + (s_applied ? level_step : 0);
        #2.0;
        tdc_q = s_applied ^ (int'(fine) > target);
    end

    always @(posedge clk)
        if (watch) begin
            if (int'(fine) < lowest) lowest = int'(fine);
            if (int'(fine) > highest) highest = int'(fine);
        end

    task automatic start(input int preset_fine);
        apb_write(ADDR_CONTROL, 32'd0);
        wait_cycles(4);
        apb_write(ADDR_PRESET_BAND, 32'd37);
        apb_write(ADDR_PRESET_FINE, 32'(preset_fine * 64));
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait (inj_en == 1'b1);
    endtask

    initial begin
        int cycles;

        reset_logic();
        decision_mode = -1;
        fcw_value = 24.002;
        apb_write(ADDR_FCW, 32'(int'(24.002 * 65536)));

        // the code moves between the two levels at every change of s and still locks
        start(LEVEL_LOW);
        watch = 1;
        wait_lock(6000, cycles);
        watch = 0;
        check(lock == 1'b1, $sformatf("locks with the code between %0d and %0d", lowest, highest));
        check(highest - lowest >= level_step, $sformatf("the code spans %0d LSB, at least %0d expected",
                                                        highest - lowest, level_step));
        check(cycles < 2100, $sformatf("lock after %0d cycles, two windows at most", cycles));

        // from 200 LSB below, lock waits until the code has pulled in
        start(LEVEL_LOW - 200);
        wait_lock(6000, cycles);
        check(lock == 1'b1, "locks after the pull-in");
        check(int'(fine) >= LEVEL_LOW - 16, $sformatf("lock at fine %0d, still pulling in", fine));
        check(cycles > 1024, $sformatf("lock after %0d cycles, during the pull-in", cycles));

        // levels 24 LSB apart are beyond the tolerance and never lock
        level_step = 24;
        start(LEVEL_LOW);
        wait_lock(4000, cycles);
        check(lock == 1'b0, "levels 24 LSB apart do not lock");
        finish_test("lock_levels");
    end

endmodule
