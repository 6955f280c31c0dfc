// Co-simulation shell of the logic for ngspice's d_cosim, presets from plusargs.
`timescale 1ps/1ps

// The ngspice shims pass at most 32 bits a port, so the outputs take two vectors.
module cosim_wrapper (
    input  logic [4:0]  din,
    output logic [16:0] dout0,  // DAC lines
    output logic [18:0] dout1   // static controls, sequence and lock
);

    logic [2:0] preset_band  = 3'd3;
    logic [9:0] preset_code  = 10'd512;
    logic [4:0] preset_trim  = 5'd16;
    logic [1:0] preset_icp   = 2'd1;
    logic [1:0] nsel         = 2'd1;
    logic [2:0] gear         = 3'd0;
    logic       track        = 1'b1;
    logic [7:0] start        = 8'd4;
    int         standby_cycle = 0;
    int         wake_cycle    = 0;

    // PRESETS
    initial begin
        int value;
        if ($value$plusargs("band=%d", value))    preset_band   = value[2:0];
        if ($value$plusargs("code=%d", value))    preset_code   = value[9:0];
        if ($value$plusargs("trim=%d", value))    preset_trim   = value[4:0];
        if ($value$plusargs("icp=%d", value))     preset_icp    = value[1:0];
        if ($value$plusargs("nsel=%d", value))    nsel          = value[1:0];
        if ($value$plusargs("gear=%d", value))    gear          = value[2:0];
        if ($value$plusargs("track=%d", value))   track         = value[0];
        if ($value$plusargs("start=%d", value))   start         = value[7:0];
        if ($value$plusargs("standby=%d", value)) standby_cycle = value;
        if ($value$plusargs("wake=%d", value))    wake_cycle    = value;
        $display("cosim_wrapper: band %0d code %0d trim %0d icp %0d nsel %0d gear %0d track %0d start %0d standby %0d wake %0d",
                 preset_band, preset_code, preset_trim, preset_icp, nsel, gear, track, start,
                 standby_cycle, wake_cycle);
    end

    // STANDBY WRITES
    // Cycle n is the n-th rising reference edge after the reset release, the edge
    // on which the register block takes the write.
    int   cycles;
    logic standby_write, wake_write;

    always @(posedge din[0] or negedge din[1]) begin
        if (!din[1])
            cycles <= 0;
        else
            cycles <= cycles + 1;
    end

    assign standby_write = standby_cycle > 0 && cycles + 1 == standby_cycle;
    assign wake_write    = wake_cycle > 0 && cycles + 1 == wake_cycle;

    // LOGIC
    logic [3:0] row;
    logic [7:0] col;
    logic [4:0] lsb;
    logic [2:0] band;
    logic [4:0] trim;
    logic [1:0] icp;
    logic [1:0] sel;
    logic       sleep, pd, pfd_en, hold, az_en, div_rst, lock;
    logic [15:0] read_data;

    giga_retain_logic logic_top (
        .ref_clk        (din[0]),
        .rst_n          (din[1]),
        .q1             (din[2]),
        .q2             (din[3]),
        .fb             (din[4]),
        .bypass         (1'b1),
        .preset_band    (preset_band),
        .preset_code    (preset_code),
        .preset_trim    (preset_trim),
        .preset_icp     (preset_icp),
        .nsel           (nsel),
        .gear           (gear),
        .track          (track),
        .start          (start),
        .reg_address    (4'h0),
        .reg_write_data (wake_write ? 16'h0000 : 16'h0002),
        .reg_write      (standby_write || wake_write),
        .reg_read_data  (read_data),
        .row            (row),
        .col            (col),
        .lsb            (lsb),
        .band           (band),
        .trim           (trim),
        .icp            (icp),
        .sel            (sel),
        .sleep          (sleep),
        .pd             (pd),
        .pfd_en         (pfd_en),
        .hold           (hold),
        .az_en          (az_en),
        .div_rst        (div_rst),
        .lock           (lock)
    );

    // OUTPUT VECTORS
    assign dout0 = {lsb, col, row};
    assign dout1 = {lock, div_rst, az_en, hold, pfd_en, pd, sleep, sel, icp, trim, band};

endmodule
