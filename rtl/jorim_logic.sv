// JORIM loop logic
//
// Every register moves on clk, the inverted reference, about 4 ns after the TDC
// has resolved the last edge. The decision of edge k is registered together
// with the polarity, residue and tap that the DTC used for that edge, so e[k]
// and the LMS regressors line up with the edge that made them. The div_out
// counter and the divider modulus run on div_out.

module jorim_logic
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        div_out,
    input  logic        tdc_q,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    output logic [5:0]  band,
    output logic [9:0]  fine,
    output logic [11:0] dtc_tap,
    output logic [6:0]  dtc_fine,
    output logic        dtc_s,
    output logic        dtc_trim,
    output logic        inj_en,
    output logic [3:0]  div_p,
    output logic        lock
);

    // resets
    logic reset_n;
    logic div_reset_n;

    reset_sync clk_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(reset_n));
    reset_sync div_reset (.clk(div_out), .rst_n(rst_n), .rst_n_sync(div_reset_n));

    // registers
    logic        run, start_preset, lms_enable;
    logic [FCW_WIDTH-1:0] fcw, fcw_previous;
    logic        fcw_write;
    logic [5:0]  preset_band;
    logic [FINE_WIDTH-1:0] preset_fine;
    logic [G_WIDTH-1:0] preset_g;
    logic [K_WIDTH-1:0] preset_k;
    logic [W_WIDTH-1:0] preset_w;
    logic [9:0]  pedestal;
    logic        preset_write;
    logic [9:0]  step_correction;
    logic        step_correction_valid;
    logic [2:0]  fast_shift, slow_shift;
    logic [7:0]  acquire_decisions;
    logic [3:0]  mu_g, mu_k, mu_w;
    logic [15:0] lock_window;

    logic        measured_write, measured_valid;
    logic [9:0]  measured_correction;
    logic        calibration_fail, search_fail;
    logic [2:0]  state_code;
    logic [FINE_WIDTH-1:0] fine_code;
    logic [G_WIDTH-1:0] g;
    logic [K_WIDTH-1:0] k_ratio;
    logic [W_WIDTH-1:0] w;
    logic [15:0] window_count;
    logic [3:0]  tap_index;

    registers registers (
        .clk, .rst_n(reset_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .run, .start_preset, .lms_enable,
        .fcw, .fcw_previous, .fcw_write,
        .preset_band, .preset_fine, .preset_g, .preset_k, .preset_w, .pedestal,
        .preset_write, .step_correction, .step_correction_valid,
        .measured_write, .measured_correction, .measured_valid,
        .fast_shift, .slow_shift, .acquire_decisions, .mu_g, .mu_k, .mu_w, .lock_window, .tdc_trim(dtc_trim),
        .lock, .calibration_fail, .search_fail, .state(state_code),
        .band, .fine_code, .g, .k_ratio, .w, .last_count(window_count),
        .tap_index, .dtc_fine, .dtc_s
    );

    // sequencer
    logic modulate, inject, inject_start, load_preset, search, abort, rescale;
    logic sequence_restart, searching;
    logic search_done, search_success, lock_loss, lock_timeout, rescale_busy;
    logic [1:0] search_phase;

    sequencer sequencer (
        .clk, .rst_n(reset_n),
        .run, .start_preset, .preset_write, .fcw_write,
        .search_done, .search_success, .lock, .lock_loss, .lock_timeout, .rescale_busy,
        .search_phase,
        .modulate, .inject, .inject_start, .load_preset, .search, .abort, .rescale,
        .window_restart(sequence_restart), .search_fail, .searching, .state_code
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            inj_en <= 1'b0;
        else
            inj_en <= inject;
    end

    // modulators
    logic [14:0] residue;
    logic [1:0]  half_periods;

    modulators modulators (
        .clk, .rst_n(reset_n), .enable(modulate),
        .fcw, .g, .k_ratio, .w, .pedestal,
        .dtc_tap, .dtc_fine, .dtc_s, .tap_index, .residue, .half_periods
    );

    // decision of edge k with the codes that made it
    logic        decision;
    logic        edge_s, edge_valid;
    logic [14:0] edge_r;
    logic [3:0]  edge_tap;
    logic        previous_s, previous_valid;
    logic [14:0] previous_r;
    logic [3:0]  previous_tap;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            decision <= 1'b0;
            edge_s <= 1'b0;
            edge_valid <= 1'b0;
            edge_r <= 15'd0;
            edge_tap <= 4'd0;
            previous_s <= 1'b0;
            previous_valid <= 1'b0;
            previous_r <= 15'd0;
            previous_tap <= 4'd0;
        end else begin
            decision <= tdc_q;
            edge_s <= dtc_s;
            edge_valid <= inj_en;
            edge_r <= residue;
            edge_tap <= tap_index;
            previous_s <= edge_s;
            previous_valid <= edge_valid;
            previous_r <= edge_r;
            previous_tap <= edge_tap;
        end
    end

    logic early;
    logic signed [1:0]  delta_s;
    logic signed [15:0] delta_r;
    logic signed [4:0]  delta_tap;

    assign early = decision ^ edge_s;
    assign delta_s = $signed({1'b0, edge_s}) - $signed({1'b0, previous_s});
    assign delta_r = $signed({1'b0, previous_r}) - $signed({1'b0, edge_r});
    assign delta_tap = $signed({1'b0, edge_tap}) - $signed({1'b0, previous_tap});

    // fine loop
    logic        band_fine_load, fine_shift, fast_phase, railed;
    logic [FINE_WIDTH-1:0] band_fine_value;
    logic signed [10:0] fine_shift_codes;

    fine_loop fine_loop (
        .clk, .rst_n(reset_n),
        .track(inject), .start(inject_start),
        .decision_valid(edge_valid), .early,
        .fast_shift, .slow_shift, .acquire_decisions,
        .load(load_preset || band_fine_load),
        .load_value(load_preset ? preset_fine : band_fine_value),
        .shift_enable(fine_shift), .shift_codes(fine_shift_codes),
        .fine_code, .fast_phase, .railed
    );

    assign fine = fine_code[FINE_WIDTH-1:FINE_FRACTION];

    // LMS
    logic lms_update;

    assign lms_update = inject && !fast_phase && lms_enable && (fcw[FCW_FRACTION-1:0] != '0)
                        && edge_valid && previous_valid;

    lms lms (
        .clk, .rst_n(reset_n),
        .load(load_preset), .load_g(preset_g), .load_k(preset_k), .load_w(preset_w),
        .update(lms_update), .early, .delta_s, .delta_r, .delta_tap,
        .mu_g, .mu_k, .mu_w,
        .rescale, .fcw_old(fcw_previous), .fcw_new(fcw),
        .g, .k_ratio, .w, .busy(rescale_busy), .fail(calibration_fail)
    );

    // div_out count and windows
    logic [15:0] div_count;
    logic        band_restart, window_opened, window_done, band_step;

    div_counter div_counter (
        .div_out, .div_rst_n(div_reset_n), .clk, .rst_n(reset_n), .count(div_count)
    );

    count_window count_window (
        .clk, .rst_n(reset_n),
        .enable(searching || inject),
        .restart(band_restart || sequence_restart || fcw_write),
        .length(lock_window), .count_now(div_count),
        .opened(window_opened), .done(window_done), .count(window_count)
    );

    // band controller
    band_control band_control (
        .clk, .rst_n(reset_n),
        .search, .abort, .track(inject), .load_preset, .preset_band,
        .window_done, .window_count, .window_length(lock_window),
        .fine_code, .correction(step_correction), .correction_valid(step_correction_valid),
        .band, .fine_load(band_fine_load), .fine_value(band_fine_value),
        .fine_shift, .fine_shift_codes, .window_restart(band_restart), .band_step,
        .done(search_done), .success(search_success),
        .measured_write, .measured_correction, .measured_valid, .phase(search_phase)
    );

    // lock detect
    lock_detect lock_detect (
        .clk, .rst_n(reset_n),
        .active(inject), .clear(fcw_write),
        .window_opened, .window_done, .window_count, .window_length(lock_window),
        .fine, .railed, .band_step,
        .lock, .loss(lock_loss), .timeout(lock_timeout)
    );

    // divider modulus
    divider_modulus divider_modulus (
        .div_out, .div_rst_n(div_reset_n), .fcw, .div_p
    );

endmodule
