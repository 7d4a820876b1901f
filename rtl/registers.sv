// APB register block of the JORIM logic
//
// Software reaches every setting and status through a zero-wait APB slave.
// Writes take effect on the access cycle, reads are combinational. The FCW and
// the lock window are clamped on write, and the band-step correction is also
// written by the band controller once it has measured it.

module registers
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    // control
    output logic        run,
    output logic        start_preset,
    output logic        lms_enable,

    // channel
    output logic [FCW_WIDTH-1:0] fcw,
    output logic [FCW_WIDTH-1:0] fcw_previous,
    output logic        fcw_write,

    // presets
    output logic [5:0]  preset_band,
    output logic [FINE_WIDTH-1:0] preset_fine,
    output logic [G_WIDTH-1:0] preset_g,
    output logic [K_WIDTH-1:0] preset_k,
    output logic [W_WIDTH-1:0] preset_w,
    output logic [9:0]  pedestal,
    output logic        preset_write,
    output logic [9:0]  step_correction,
    output logic        step_correction_valid,
    input  logic        measured_write,
    input  logic [9:0]  measured_correction,
    input  logic        measured_valid,

    // gains, window, trim
    output logic [2:0]  fast_shift,
    output logic [2:0]  slow_shift,
    output logic [7:0]  acquire_decisions,
    output logic [3:0]  mu_g,
    output logic [3:0]  mu_k,
    output logic [3:0]  mu_w,
    output logic [15:0] lock_window,
    output logic        tdc_trim,

    // status and codes
    input  logic        lock,
    input  logic        calibration_fail,
    input  logic        search_fail,
    input  logic [2:0]  state,
    input  logic [5:0]  band,
    input  logic [FINE_WIDTH-1:0] fine_code,
    input  logic [G_WIDTH-1:0] g,
    input  logic [K_WIDTH-1:0] k_ratio,
    input  logic [W_WIDTH-1:0] w,
    input  logic [15:0] last_count,
    input  logic [3:0]  tap_index,
    input  logic [6:0]  dtc_fine,
    input  logic        dtc_s
);

    localparam logic [FCW_WIDTH-1:0] FCW_MIN = FCW_WIDTH'(20) << FCW_FRACTION;
    localparam logic [FCW_WIDTH-1:0] FCW_MAX = FCW_WIDTH'(30) << FCW_FRACTION;
    // the 16-bit count wraps beyond 32768 cycles at a div_out of twice the reference
    localparam logic [15:0] WINDOW_MIN = 16'd64;
    localparam logic [15:0] WINDOW_MAX = 16'd32768;

    logic write;
    assign write = psel && penable && pwrite;
    assign pready = 1'b1;

    // write side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= 1'b0;
            start_preset <= 1'b0;
            lms_enable <= 1'b1;
            fcw <= FCW_WIDTH'(24) << FCW_FRACTION;
            fcw_previous <= FCW_WIDTH'(24) << FCW_FRACTION;
            fcw_write <= 1'b0;
            preset_band <= 6'd32;
            preset_fine <= FINE_WIDTH'(512) << FINE_FRACTION;
            preset_g <= G_WIDTH'(600) << G_FRACTION;
            preset_k <= K_WIDTH'(64) << K_FRACTION;
            preset_w <= '0;
            pedestal <= 10'd32;
            preset_write <= 1'b0;
            step_correction <= 10'd0;
            step_correction_valid <= 1'b0;
            fast_shift <= 3'd1;
            slow_shift <= 3'd3;
            acquire_decisions <= 8'd64;
            mu_g <= 4'd2;
            mu_k <= 4'd4;
            mu_w <= 4'd5;
            lock_window <= 16'd1024;
            tdc_trim <= 1'b0;
        end else begin
            fcw_write <= 1'b0;
            preset_write <= 1'b0;

            if (measured_write) begin
                step_correction <= measured_correction;
                step_correction_valid <= measured_valid;
            end

            if (write) begin
                case (paddr)
                    ADDR_CONTROL: begin
                        run <= pwdata[CONTROL_RUN_BIT];
                        start_preset <= pwdata[CONTROL_START_PRESET_BIT];
                        lms_enable <= pwdata[CONTROL_LMS_ENABLE_BIT];
                    end
                    ADDR_FCW: begin
                        fcw_previous <= fcw;
                        fcw_write <= 1'b1;
                        if (pwdata[FCW_WIDTH-1:0] < FCW_MIN)
                            fcw <= FCW_MIN;
                        else if (pwdata[FCW_WIDTH-1:0] > FCW_MAX || pwdata[31:FCW_WIDTH] != 0)
                            fcw <= FCW_MAX;
                        else
                            fcw <= pwdata[FCW_WIDTH-1:0];
                    end
                    ADDR_PRESET_BAND: begin
                        preset_band <= pwdata[5:0];
                        preset_write <= 1'b1;
                    end
                    ADDR_PRESET_FINE: begin
                        preset_fine <= pwdata[FINE_WIDTH-1:0];
                        preset_write <= 1'b1;
                    end
                    ADDR_PRESET_G: preset_g <= pwdata[G_WIDTH-1:0];
                    ADDR_PRESET_K: preset_k <= pwdata[K_WIDTH-1:0];
                    ADDR_PRESET_W: preset_w <= pwdata[W_WIDTH-1:0];
                    ADDR_PEDESTAL: pedestal <= pwdata[9:0];
                    ADDR_BAND_STEP: begin
                        step_correction <= pwdata[9:0];
                        step_correction_valid <= pwdata[BAND_STEP_VALID_BIT];
                    end
                    ADDR_LOOP_GAIN: begin
                        fast_shift <= pwdata[LOOP_GAIN_ACQUIRE_SHIFT_LSB +: 3];
                        slow_shift <= pwdata[LOOP_GAIN_TRACK_SHIFT_LSB +: 3];
                        acquire_decisions <= pwdata[LOOP_GAIN_DECISIONS_LSB +: 8];
                    end
                    ADDR_LMS_GAIN: begin
                        mu_g <= pwdata[3:0];
                        mu_k <= pwdata[7:4];
                        mu_w <= pwdata[11:8];
                    end
                    ADDR_WINDOW:
                        if (pwdata[31:0] < 32'(WINDOW_MIN))
                            lock_window <= WINDOW_MIN;
                        else if (pwdata[31:0] > 32'(WINDOW_MAX))
                            lock_window <= WINDOW_MAX;
                        else
                            lock_window <= pwdata[15:0];
                    ADDR_TRIM: tdc_trim <= pwdata[0];
                    default: ;
                endcase
            end
        end
    end

    // read side
    always_comb begin
        prdata = 32'd0;
        case (paddr)
            ADDR_CONTROL: begin
                prdata[CONTROL_RUN_BIT] = run;
                prdata[CONTROL_START_PRESET_BIT] = start_preset;
                prdata[CONTROL_LMS_ENABLE_BIT] = lms_enable;
            end
            ADDR_FCW:         prdata[FCW_WIDTH-1:0] = fcw;
            ADDR_PRESET_BAND: prdata[5:0] = preset_band;
            ADDR_PRESET_FINE: prdata[FINE_WIDTH-1:0] = preset_fine;
            ADDR_PRESET_G:    prdata[G_WIDTH-1:0] = preset_g;
            ADDR_PRESET_K:    prdata[K_WIDTH-1:0] = preset_k;
            ADDR_PRESET_W:    prdata[W_WIDTH-1:0] = preset_w;
            ADDR_PEDESTAL:    prdata[9:0] = pedestal;
            ADDR_BAND_STEP: begin
                prdata[9:0] = step_correction;
                prdata[BAND_STEP_VALID_BIT] = step_correction_valid;
            end
            ADDR_LOOP_GAIN: begin
                prdata[LOOP_GAIN_ACQUIRE_SHIFT_LSB +: 3] = fast_shift;
                prdata[LOOP_GAIN_TRACK_SHIFT_LSB +: 3] = slow_shift;
                prdata[LOOP_GAIN_DECISIONS_LSB +: 8] = acquire_decisions;
            end
            ADDR_LMS_GAIN:    prdata[11:0] = {mu_w, mu_k, mu_g};
            ADDR_WINDOW:      prdata[15:0] = lock_window;
            ADDR_TRIM:        prdata[0] = tdc_trim;
            ADDR_STATUS: begin
                prdata[STATUS_LOCK_BIT] = lock;
                prdata[STATUS_CALIBRATION_FAIL_BIT] = calibration_fail;
                prdata[STATUS_SEARCH_FAIL_BIT] = search_fail;
                prdata[STATUS_STATE_LSB +: 3] = state;
            end
            ADDR_CODES: begin
                prdata[FINE_WIDTH-1:0] = fine_code;
                prdata[CODES_BAND_LSB +: 6] = band;
            end
            ADDR_DTC_GAIN:    prdata[G_WIDTH-1:0] = g;
            ADDR_DTC_RATIO:   prdata[K_WIDTH-1:0] = k_ratio;
            ADDR_DTC_OFFSET:  prdata[W_WIDTH-1:0] = w;
            ADDR_COUNT:       prdata[15:0] = last_count;
            ADDR_DTC_CODE:    prdata[16:0] = {dtc_s, 1'b0, dtc_fine, 4'd0, tap_index};
            default:          prdata = 32'd0;
        endcase
    end

endmodule
