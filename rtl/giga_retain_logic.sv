// Control logic of the PLL, clocked by the reference.
module giga_retain_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       q1,            // tracking comparator
    input  logic       q2,            // duty comparator, not used yet
    input  logic [2:0] preset_band,
    input  logic [9:0] preset_code,
    input  logic [4:0] preset_trim,
    input  logic [1:0] preset_icp,
    input  logic [1:0] nsel,          // 0: N = 12, 1: N = 14, 2: N = 16
    input  logic [2:0] gear,          // start gear of the acquisition
    input  logic       track,
    input  logic [7:0] start,         // reference cycles from reset release to tracking
    output logic [3:0] row,
    output logic [7:0] col,
    output logic [4:0] lsb,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic [1:0] icp,
    output logic [1:0] sel,
    output logic       sleep,
    output logic       pd,
    output logic       pfd_en,
    output logic       hold,
    output logic       az_en,
    output logic       div_rst
);

    logic [7:0] elapsed;
    logic       counting;
    logic [9:0] code;
    logic [2:0] current_gear;

    // START DELAY
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            elapsed <= '0;
        else if (elapsed != start)
            elapsed <= elapsed + 8'd1;
    end

    // The PFD is enabled on a falling edge, 2 ns away from any ref or fb edge, so
    // its first pump pulse is a whole one.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            pfd_en <= 1'b0;
        else
            pfd_en <= track && elapsed == start;
    end

    // The counter waits for the second rising edge after pfd_en, because the first
    // decision that follows a pump pulse is only latched on the falling edge between.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            counting <= 1'b0;
        else
            counting <= pfd_en;
    end

    // TRACKING COUNTER
    tracking_counter counter (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .load        (!counting),
        .preset_code (preset_code),
        .preset_gear (gear),
        .enable      (counting),
        .q           (q1),
        .code        (code),
        .gear        (current_gear),
        .row         (row),
        .col         (col),
        .lsb         (lsb)
    );

    // STATIC CONTROLS
    assign band  = preset_band;
    assign trim  = preset_trim;
    assign icp   = preset_icp;
    assign sel   = (nsel == 2'd3) ? 2'd2 : nsel;  // the divider has no fourth ratio
    assign sleep = 1'b0;
    assign pd    = 1'b0;
    assign hold  = 1'b0;
    assign az_en = 1'b1;

    // The bench times the divider release itself, so div_rst is not retimed.
    assign div_rst = !rst_n;

endmodule
