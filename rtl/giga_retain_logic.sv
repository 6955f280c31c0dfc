// Control logic of the PLL, clocked by the reference.
module giga_retain_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        q1,              // tracking comparator
    input  logic        q2,              // duty comparator
    input  logic        fb,

    input  logic        bypass,          // start from the presets, calibration bypassed
    input  logic [2:0]  preset_band,
    input  logic [9:0]  preset_code,
    input  logic [4:0]  preset_trim,
    input  logic [1:0]  preset_icp,
    input  logic [1:0]  nsel,            // 0: N = 12, 1: N = 14, 2: N = 16
    input  logic [2:0]  gear,            // start gear of the presets path
    input  logic        track,
    input  logic [7:0]  start,           // reference cycles from reset release to tracking

    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    output logic [15:0] reg_read_data,

    output logic [3:0]  row,
    output logic [7:0]  col,
    output logic [4:0]  lsb,
    output logic [2:0]  band,
    output logic [4:0]  trim,
    output logic [1:0]  icp,
    output logic [1:0]  sel,
    output logic        sleep,
    output logic        pd,
    output logic        pfd_en,
    output logic        hold,
    output logic        az_en,
    output logic        div_rst,
    output logic        lock
);

    localparam logic [1:0] FROM_PRESET = 2'd0;
    localparam logic [1:0] FROM_SEARCH = 2'd1;

    logic        gated_clk;
    logic        gate_enable;

    logic        cal_start, standby, power_down;
    logic [1:0]  mode, active_mode;
    logic        band_override, code_override, trim_override;
    logic [2:0]  band_value;
    logic [9:0]  code_value;
    logic [4:0]  trim_value;
    logic [2:0]  start_gear;
    logic [9:0]  lock_count;
    logic [2:0]  lock_window;
    logic [7:0]  duty_step;
    logic [11:0] settle_cycles;
    logic [47:0] pump_settings;

    logic        counter_load, counter_enable;
    logic [1:0]  load_source;
    logic [9:0]  load_code;
    logic [2:0]  load_gear;
    logic [9:0]  code;
    logic [2:0]  current_gear;

    logic [11:0] fb_count;
    logic        lock_active, lost, rail;
    logic        search_start, search_step, step_up;
    logic [2:0]  search_band;
    logic [9:0]  search_code;
    logic        search_busy, search_done, search_fail;
    logic        duty_start, duty_wait, duty_busy;
    logic [4:0]  duty_result;
    logic        az_ready;
    logic        cal_allowed, asleep, sequence_busy;

    // CLOCK GATE
    // Every module but standby_ctrl and regs runs on the gated clock.
    clock_gate gate (
        .clk    (ref_clk),
        .enable (gate_enable),
        .gated  (gated_clk)
    );

    // REGISTERS
    regs registers (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .write         (reg_write),
        .read_data     (reg_read_data),
        .cal_allowed   (cal_allowed),
        .locked        (lock),
        .lost          (lost),
        .cal_fail      (search_fail),
        .asleep        (asleep),
        .busy          (sequence_busy || search_busy || duty_busy),
        .band          (band),
        .code          (code),
        .trim          (trim),
        .gear          (current_gear),
        .cal_start     (cal_start),
        .standby       (standby),
        .power_down    (power_down),
        .mode          (mode),
        .band_override (band_override),
        .band_value    (band_value),
        .code_override (code_override),
        .code_value    (code_value),
        .trim_override (trim_override),
        .trim_value    (trim_value),
        .start_gear    (start_gear),
        .lock_count    (lock_count),
        .lock_window   (lock_window),
        .duty_step     (duty_step),
        .settle_cycles (settle_cycles),
        .pump_settings (pump_settings)
    );

    // SEQUENCER
    standby_ctrl sequencer (
        .clk            (ref_clk),
        .rst_n          (rst_n),
        .bypass         (bypass),
        .track          (track),
        .start          (start),
        .cal_start      (cal_start),
        .standby        (standby),
        .power_down     (power_down),
        .trim_override  (trim_override),
        .mode           (mode),
        .settle_cycles  (settle_cycles),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .code           (code),
        .gear           (current_gear),
        .rail           (rail),
        .lost           (lost),
        .locked         (lock),
        .duty_busy      (duty_busy),
        .az_ready       (az_ready),
        .sleep          (sleep),
        .pd             (pd),
        .hold           (hold),
        .pfd_en         (pfd_en),
        .div_rst        (div_rst),
        .gate_enable    (gate_enable),
        .counter_load   (counter_load),
        .counter_enable (counter_enable),
        .load_source    (load_source),
        .search_start   (search_start),
        .search_step    (search_step),
        .step_up        (step_up),
        .lock_active    (lock_active),
        .duty_start     (duty_start),
        .active_mode    (active_mode),
        .cal_allowed    (cal_allowed),
        .asleep         (asleep),
        .busy           (sequence_busy)
    );

    // TRACKING COUNTER
    always_comb begin
        case (load_source)
            FROM_PRESET: begin
                load_code = preset_code;
                load_gear = gear;
            end
            FROM_SEARCH: begin
                load_code = search_code;
                load_gear = 3'd0;
            end
            default: begin
                load_code = code;
                load_gear = start_gear;
            end
        endcase
    end

    tracking_counter counter (
        .clk         (gated_clk),
        .rst_n       (rst_n),
        .load        (counter_load),
        .preset_code (load_code),
        .preset_gear (load_gear),
        .enable      (counter_enable),
        .q           (q1),
        .code        (code),
        .gear        (current_gear),
        .row         (row),
        .col         (col),
        .lsb         (lsb)
    );

    // BAND SEARCH
    band_search search (
        .clk           (gated_clk),
        .rst_n         (rst_n),
        .start         (search_start),
        .step          (search_step),
        .step_up       (step_up),
        .band_override (band_override),
        .override_band (band_value),
        .code_override (code_override),
        .override_code (code_value),
        .fb_count      (fb_count),
        .band          (search_band),
        .code          (search_code),
        .busy          (search_busy),
        .done          (search_done),
        .fail          (search_fail)
    );

    // LOCK DETECTION
    fb_counter fb_count_sync (
        .fb    (fb),
        .clk   (gated_clk),
        .rst_n (rst_n),
        .count (fb_count)
    );

    lock_detect lock_detector (
        .clk        (gated_clk),
        .rst_n      (rst_n),
        .active     (lock_active),
        .code       (code),
        .fb_count   (fb_count),
        .window     (lock_window),
        .lock_count (lock_count),
        .locked     (lock),
        .lost       (lost),
        .rail       (rail)
    );

    // AUTO-ZERO AND DUTY TRIM
    autozero_schedule autozero (
        .clk       (gated_clk),
        .rst_n     (rst_n),
        .awake     (!sleep),
        .duty_wait (duty_wait),
        .az_en     (az_en),
        .ready     (az_ready)
    );

    duty_trim duty (
        .clk         (gated_clk),
        .rst_n       (rst_n),
        .start       (duty_start),
        .step_cycles (duty_step),
        .q2          (q2),
        .az_ready    (az_ready),
        .az_wait     (duty_wait),
        .trim        (duty_result),
        .busy        (duty_busy)
    );

    // ANALOG CONTROLS
    assign band = bypass ? preset_band : search_band;
    assign trim = bypass ? preset_trim : trim_override ? trim_value : duty_result;
    assign icp  = bypass ? preset_icp : pump_settings[{active_mode, band, 1'b0} +: 2];
    assign sel  = !bypass ? active_mode : (nsel == 2'd3) ? 2'd2 : nsel;  // the divider has no fourth ratio

endmodule
