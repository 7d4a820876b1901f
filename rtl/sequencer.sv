// Start-up sequencer
//
// A search start runs the band and fine searches and then turns injection on,
// while a preset start loads band, fine, g, K and w and turns injection on at
// once. Lock watch and the LMS run beside the fine loop while injecting. A failed
// start or a loss of lock restarts with the searches whatever the start mode,
// and an FCW write drops lock, rescales g and restarts acquisition.

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        start_preset,
    input  logic        preset_write,
    input  logic        fcw_write,
    input  logic        search_done,
    input  logic        search_success,
    input  logic        lock,
    input  logic        lock_loss,
    input  logic        lock_timeout,
    input  logic        rescale_busy,
    input  logic [1:0]  search_phase,

    output logic        modulate,
    output logic        inject,
    output logic        inject_start,
    output logic        load_preset,
    output logic        search,
    output logic        abort,
    output logic        rescale,
    output logic        window_restart,
    output logic        search_fail,
    output logic        searching,
    output logic [2:0]  state_code
);

    localparam logic [2:0] RESTARTS = 3'd4;

    typedef enum logic [2:0] {
        IDLE,
        LOAD,
        SEARCH,
        INJECT,
        RESCALE,
        FAILED
    } state_t;

    state_t     state;
    logic       run_seen;
    logic       force_search;
    logic [2:0] restarts;
    logic       rescale_again;    // FCW written during a rescale

    assign modulate = (state != IDLE);
    assign inject = (state == INJECT);
    assign searching = (state == SEARCH);

    // status: 0 idle, 1 band search, 2 fine search, 3 step measurement,
    // 4 injection, 5 rescale, 6 failed
    always_comb begin
        case (state)
            SEARCH:  state_code = (search_phase == 2'd0) ? 3'd1 : {1'b0, search_phase};
            LOAD, INJECT: state_code = 3'd4;
            RESCALE: state_code = 3'd5;
            FAILED:  state_code = 3'd6;
            default: state_code = 3'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            run_seen <= 1'b0;
            force_search <= 1'b0;
            restarts <= 3'd0;
            rescale_again <= 1'b0;
            inject_start <= 1'b0;
            load_preset <= 1'b0;
            search <= 1'b0;
            abort <= 1'b0;
            rescale <= 1'b0;
            window_restart <= 1'b0;
            search_fail <= 1'b0;
        end else begin
            inject_start <= 1'b0;
            load_preset <= 1'b0;
            search <= 1'b0;
            abort <= 1'b0;
            rescale <= 1'b0;
            window_restart <= 1'b0;
            run_seen <= run;

            // new presets from software may be tried again
            if (preset_write)
                force_search <= 1'b0;

            if (!run) begin
                if (state != IDLE)
                    abort <= 1'b1;
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (!run_seen) begin
                            load_preset <= 1'b1;
                            restarts <= 3'd0;
                            search_fail <= 1'b0;
                            if (start_preset && !force_search) begin
                                state <= LOAD;
                            end else begin
                                state <= SEARCH;
                                search <= 1'b1;
                            end
                        end
                    end

                    // presets reach the codes before injection starts
                    LOAD: begin
                        state <= INJECT;
                        inject_start <= 1'b1;
                        window_restart <= 1'b1;
                    end

                    SEARCH: begin
                        if (fcw_write) begin
                            abort <= 1'b1;
                            rescale <= 1'b1;
                            state <= RESCALE;
                        end else if (search_done) begin
                            if (search_success) begin
                                state <= INJECT;
                                inject_start <= 1'b1;
                                window_restart <= 1'b1;
                            end else begin
                                state <= FAILED;
                                search_fail <= 1'b1;
                            end
                        end
                    end

                    INJECT: begin
                        if (lock)
                            restarts <= 3'd0;

                        if (fcw_write) begin
                            abort <= 1'b1;
                            rescale <= 1'b1;
                            state <= RESCALE;
                        end else if (lock_loss || lock_timeout) begin
                            force_search <= 1'b1;
                            if (restarts == RESTARTS - 3'd1) begin
                                state <= FAILED;
                                search_fail <= 1'b1;
                            end else begin
                                restarts <= restarts + 3'd1;
                                state <= SEARCH;
                                search <= 1'b1;
                            end
                        end
                    end

                    // wait for the g rescale, then search the new channel
                    RESCALE: begin
                        if (fcw_write)
                            rescale_again <= 1'b1;

                        if (!rescale && !rescale_busy) begin
                            if (rescale_again || fcw_write) begin
                                rescale <= 1'b1;
                                rescale_again <= 1'b0;
                            end else begin
                                restarts <= 3'd0;
                                state <= SEARCH;
                                search <= 1'b1;
                            end
                        end
                    end

                    FAILED: begin
                        if (fcw_write) begin
                            rescale <= 1'b1;
                            search_fail <= 1'b0;
                            state <= RESCALE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
