// Power, hold and start sequencing of the loop, on the ungated reference clock.
module standby_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        bypass,          // presets, calibration bypassed
    input  logic        track,
    input  logic [7:0]  start,

    input  logic        cal_start,
    input  logic        standby,
    input  logic        power_down,
    input  logic        trim_override,
    input  logic [1:0]  mode,
    input  logic [11:0] settle_cycles,

    input  logic        search_done,
    input  logic        search_fail,
    input  logic [9:0]  code,
    input  logic [2:0]  gear,
    input  logic        rail,
    input  logic        lost,
    input  logic        locked,
    input  logic        duty_busy,
    input  logic        az_ready,

    output logic        sleep,
    output logic        pd,
    output logic        hold,
    output logic        pfd_en,
    output logic        div_rst,
    output logic        gate_enable,

    output logic        counter_load,
    output logic        counter_enable,
    output logic [1:0]  load_source,
    output logic        search_start,
    output logic        search_step,
    output logic        step_up,
    output logic        lock_active,
    output logic        duty_start,
    output logic [1:0]  active_mode,     // mode of the last calibration
    output logic        cal_allowed,
    output logic        asleep,
    output logic        busy
);

    localparam logic [1:0] FROM_PRESET  = 2'd0;
    localparam logic [1:0] FROM_SEARCH  = 2'd1;
    localparam logic [1:0] FROM_CURRENT = 2'd2;

    localparam logic [11:0] WAKE_CYCLES = 12'd16;    // ring restart, then auto-zero

    typedef enum logic [3:0] {
        IDLE, CALIBRATE, SETTLE, WAKE, ALIGN, TRACK, FREEZE, CLOSE, POWER_OFF, ASLEEP
    } state_t;

    state_t      state;
    logic [7:0]  elapsed;
    logic        counting;
    logic        divider_hold;
    logic        divider_idle;    // holds the divider from reset to the first calibration
    logic        relock;
    logic        vf_lost;
    logic        trim_pending;
    logic        idle_sleep;      // standby taken before tracking, so the exit returns to IDLE
    logic [11:0] timer;
    logic        pump_request;
    logic        stop_request;
    logic        stop_taken;
    logic        duty_due;
    logic        leaving_idle;
    logic        leaving_track;

    // EDGE DECISIONS
    // In TRACK a standby request waits for the duty search, and the duty search
    // starts on the edge after the first lock. A calibration start is refused
    // on any edge on which the sequencer leaves IDLE or TRACK, because it would
    // reach the sequencer in another state and be lost.
    assign stop_request  = standby || power_down;
    assign stop_taken    = stop_request && !duty_busy && !duty_start && !relock;
    assign duty_due      = trim_pending && locked && !stop_request;
    assign leaving_idle  = state == IDLE && !bypass && (stop_request || cal_start);
    assign leaving_track = state == TRACK && (stop_taken || cal_start || (rail && !bypass));

    // START COUNT OF THE PRESETS PATH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            elapsed <= '0;
        else if (elapsed != start)
            elapsed <= elapsed + 8'd1;
    end

    // PUMP ENABLE
    // The PFD is enabled on a falling edge, 2 ns away from any ref or fb edge, so
    // its first pump pulse is a whole one.
    assign pump_request = state == TRACK || (state == IDLE && bypass && track && elapsed == start);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pfd_en <= 1'b0;
        else
            pfd_en <= pump_request;
    end

    // The counter waits for the second rising edge after pfd_en, because the first
    // decision that follows a pump pulse is only latched on the falling edge between.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            counting <= 1'b0;
        else
            counting <= pfd_en;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            sleep        <= 1'b0;
            pd           <= 1'b0;
            hold         <= 1'b0;
            divider_hold <= 1'b0;
            divider_idle <= 1'b1;
            gate_enable  <= 1'b1;
            relock       <= 1'b0;
            vf_lost      <= 1'b0;
            trim_pending <= 1'b0;
            idle_sleep   <= 1'b0;
            timer        <= '0;
            search_start <= 1'b0;
            search_step  <= 1'b0;
            step_up      <= 1'b0;
            duty_start   <= 1'b0;
            active_mode  <= 2'd1;
        end else begin
            search_start <= 1'b0;
            search_step  <= 1'b0;
            duty_start   <= 1'b0;
            relock       <= 1'b0;
            if (timer != 12'hfff)
                timer <= timer + 12'd1;

            // The DAC is off for as long as pd is high, however short, so any
            // cycle of pd sends the exit through SETTLE.
            if (pd)
                vf_lost <= 1'b1;

            case (state)
                // Before the first calibration, or after a failed one, a standby
                // request puts the analog to sleep with the code where it stands
                // and the pump off, and the exit comes back here.
                IDLE: begin
                    hold <= 1'b0;
                    if (bypass && counting) begin
                        state <= TRACK;
                    end else if (!bypass && stop_request) begin
                        idle_sleep <= 1'b1;
                        state      <= FREEZE;
                    end else if (!bypass && cal_start) begin
                        divider_idle <= 1'b0;
                        search_start <= 1'b1;
                        active_mode  <= mode;
                        trim_pending <= !trim_override;
                        state        <= CALIBRATE;
                    end
                end

                // The divider runs for the fb counts, and hold keeps vf on vdac.
                CALIBRATE: begin
                    hold         <= 1'b1;
                    divider_hold <= 1'b0;
                    if (search_done && search_fail) begin
                        divider_hold <= 1'b1;
                        state        <= IDLE;
                    end else if (search_done) begin
                        divider_hold <= 1'b1;
                        timer        <= '0;
                        state        <= SETTLE;
                    end
                end

                // vf settles on the start code's vdac through hold, with the pump
                // off and the counter frozen. From 0 V the pump alone would need
                // about 200 cycles, longer than the gears last.
                SETTLE: begin
                    if (timer >= settle_cycles && az_ready)
                        state <= ALIGN;
                end

                WAKE: begin
                    if (timer >= WAKE_CYCLES && az_ready) begin
                        timer   <= '0;
                        vf_lost <= 1'b0;
                        if (idle_sleep)
                            state <= IDLE;
                        else if (vf_lost)
                            state <= SETTLE;
                        else
                            state <= ALIGN;
                    end
                end

                // The divider leaves reset on this edge, so its first fb edge comes
                // about one reference period later, near the next rising ref edge.
                ALIGN: begin
                    hold         <= 1'b0;
                    divider_hold <= 1'b0;
                    state        <= TRACK;
                end

                TRACK: begin
                    if (stop_taken) begin
                        idle_sleep <= 1'b0;
                        state      <= FREEZE;
                    end else if (cal_start) begin
                        search_start <= 1'b1;
                        active_mode  <= mode;
                        trim_pending <= !trim_override;
                        state        <= CALIBRATE;
                    end else if (rail && !bypass) begin
                        search_step <= 1'b1;
                        step_up     <= code[9];
                        state       <= CALIBRATE;
                    end else begin
                        relock <= lost;
                        if (duty_due) begin
                            trim_pending <= 1'b0;
                            duty_start   <= 1'b1;
                        end
                    end
                end

                // Standby entry: counter and pump stop, then hold closes, then the
                // analog sleeps, then the clock stops.
                FREEZE: begin
                    state <= CLOSE;
                end

                CLOSE: begin
                    hold  <= 1'b1;
                    state <= POWER_OFF;
                end

                POWER_OFF: begin
                    sleep        <= 1'b1;
                    pd           <= power_down;
                    divider_hold <= 1'b1;
                    state        <= ASLEEP;
                end

                ASLEEP: begin
                    gate_enable <= 1'b0;
                    pd          <= power_down;
                    if (!stop_request && !gate_enable) begin
                        gate_enable <= 1'b1;
                        sleep       <= 1'b0;
                        pd          <= 1'b0;
                        timer       <= '0;
                        state       <= WAKE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Only one of the two hold flops changes on any edge, and bypass is a strap,
    // so div_rst cannot glitch. In the presets path it follows rst_n as before.
    assign div_rst = !rst_n || divider_hold || (divider_idle && !bypass);

    // COUNTER CONTROL
    always_comb begin
        counter_load   = 1'b0;
        counter_enable = 1'b0;
        load_source    = FROM_CURRENT;
        case (state)
            IDLE: begin
                load_source    = FROM_PRESET;
                counter_load   = bypass && !counting;
                counter_enable = bypass && counting;
            end
            // The search's code is loaded up to the edge that ends the search,
            // and SETTLE keeps it. After a power-down SETTLE keeps the retained code.
            CALIBRATE: begin
                load_source  = FROM_SEARCH;
                counter_load = 1'b1;
            end
            ALIGN: counter_load = 1'b1;
            TRACK: begin
                counter_load   = relock;
                counter_enable = counting && !relock;
            end
            default: ;
        endcase
    end

    // STATUS
    // A window that closes on the edge leaving TRACK must not raise lock, since
    // the loop stops on that edge. A lock already held falls on the next edge.
    assign lock_active = state == TRACK && counting && !relock && gear == 3'd0 && (locked || !leaving_track);
    assign cal_allowed = !bypass && !stop_request
                         && ((state == IDLE && !leaving_idle)
                             || (state == TRACK && !leaving_track && !duty_busy && !duty_start && !duty_due));
    assign asleep      = state == ASLEEP;
    assign busy        = !(state == IDLE || state == TRACK || state == ASLEEP);

endmodule
