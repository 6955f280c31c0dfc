// Register block on a write strobe and an address, synchronous to ref.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    input  logic        cal_allowed,     // the sequencer can take a calibration start
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic        asleep,
    input  logic        busy,
    input  logic [2:0]  band,
    input  logic [9:0]  code,
    input  logic [4:0]  trim,
    input  logic [2:0]  gear,

    output logic        cal_start,
    output logic        standby,
    output logic        power_down,
    output logic [1:0]  mode,
    output logic        band_override,
    output logic [2:0]  band_value,
    output logic        code_override,
    output logic [9:0]  code_value,
    output logic        trim_override,
    output logic [4:0]  trim_value,
    output logic [2:0]  start_gear,
    output logic [9:0]  lock_count,
    output logic [2:0]  lock_window,
    output logic [7:0]  duty_step,
    output logic [11:0] settle_cycles,
    output logic [47:0] pump_settings    // [mode * 16 + band * 2 +: 2]
);

`ifdef __ICARUS__
`include "pump_table_flat.svh"
`else
`include "pump_table.svh"
`endif

    // ADDRESSES
    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] MODE        = 4'h1;
    localparam logic [3:0] BAND        = 4'h2;
    localparam logic [3:0] CODE        = 4'h3;
    localparam logic [3:0] TRIM        = 4'h4;
    localparam logic [3:0] GEAR        = 4'h5;
    localparam logic [3:0] LOCK_COUNT  = 4'h6;
    localparam logic [3:0] LOCK_WINDOW = 4'h7;
    localparam logic [3:0] DUTY_STEP   = 4'h8;
    localparam logic [3:0] SETTLE      = 4'h9;
    localparam logic [3:0] PUMP_N12    = 4'ha;
    localparam logic [3:0] PUMP_N14    = 4'hb;
    localparam logic [3:0] PUMP_N16    = 4'hc;
    localparam logic [3:0] STATUS      = 4'hd;
    localparam logic [3:0] CODE_STATUS = 4'he;

    // RESET VALUES
    function automatic logic [47:0] pump_reset();
        for (int m = 0; m < 3; m++)
            for (int b = 0; b < 8; b++)
`ifdef __ICARUS__
                pump_reset[m * 16 + b * 2 +: 2] = PUMP_TABLE_FLAT[m * 16 + b * 2 +: 2];
`else
                pump_reset[m * 16 + b * 2 +: 2] = PUMP_TABLE[m][b];
`endif
    endfunction

    logic        refused;
    logic        lost_seen;
    logic        accepted;
    logic [15:0] pump_n12, pump_n14, pump_n16;

    assign pump_n12 = pump_settings[15:0];
    assign pump_n14 = pump_settings[31:16];
    assign pump_n16 = pump_settings[47:32];

    // WRITE CHECK
    // A write is taken whole or not at all. Bits outside the fields, values
    // outside a field's range, read-only and unused addresses are refused, and
    // so is a calibration start that the sequencer cannot take or that comes
    // with a standby or power-down request.
    function automatic logic acceptable(input logic [3:0] target, input logic [15:0] value,
                                        input logic start_allowed);
        case (target)
            CONTROL:     acceptable = value[15:4] == '0 && (!value[0] || (start_allowed && !value[1] && !value[3]));
            MODE:        acceptable = value[15:2] == '0 && value[1:0] != 2'd3;
            BAND:        acceptable = value[15:4] == '0;
            CODE:        acceptable = value[15:11] == '0;
            TRIM:        acceptable = value[15:6] == '0;
            GEAR:        acceptable = value[15:3] == '0 && value[2:0] <= 3'd5;
            LOCK_COUNT:  acceptable = value[15:10] == '0 && value[9:0] >= 10'd16;
            LOCK_WINDOW: acceptable = value[15:3] == '0 && value[2:0] != 3'd0;
            DUTY_STEP:   acceptable = value[15:8] == '0 && value[7:0] >= 8'd8;
            SETTLE:      acceptable = value[15:12] == '0 && value[11:0] >= 12'd16;
            PUMP_N12, PUMP_N14, PUMP_N16: acceptable = 1'b1;
            default:     acceptable = 1'b0;
        endcase
    endfunction

    assign accepted = acceptable(address, write_data, cal_allowed);

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_start     <= 1'b0;
            standby       <= 1'b0;
            power_down    <= 1'b0;
            mode          <= 2'd1;
            band_override <= 1'b0;
            band_value    <= 3'd3;
            code_override <= 1'b0;
            code_value    <= 10'd512;
            trim_override <= 1'b0;
            trim_value    <= 5'd16;
            start_gear    <= 3'd5;
            lock_count    <= 10'd128;
            lock_window   <= 3'd2;
            duty_step     <= 8'd36;
            settle_cycles <= 12'd1024;
            pump_settings <= pump_reset();
            refused       <= 1'b0;
            lost_seen     <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            if (lost)
                lost_seen <= 1'b1;

            if (write && !accepted) begin
                refused <= 1'b1;
            end else if (write) begin
                case (address)
                    CONTROL: begin
                        cal_start  <= write_data[0];
                        standby    <= write_data[1];
                        power_down <= write_data[3];
                        if (write_data[2]) begin
                            refused   <= 1'b0;
                            lost_seen <= lost;
                        end
                    end
                    MODE:        mode <= write_data[1:0];
                    BAND:        {band_override, band_value} <= write_data[3:0];
                    CODE:        {code_override, code_value} <= write_data[10:0];
                    TRIM:        {trim_override, trim_value} <= write_data[5:0];
                    GEAR:        start_gear <= write_data[2:0];
                    LOCK_COUNT:  lock_count <= write_data[9:0];
                    LOCK_WINDOW: lock_window <= write_data[2:0];
                    DUTY_STEP:   duty_step <= write_data[7:0];
                    SETTLE:      settle_cycles <= write_data[11:0];
                    PUMP_N12:    pump_settings[15:0] <= write_data;
                    PUMP_N14:    pump_settings[31:16] <= write_data;
                    PUMP_N16:    pump_settings[47:32] <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // READ
    always_comb begin
        case (address)
            CONTROL:     read_data = {12'd0, power_down, 1'b0, standby, 1'b0};
            MODE:        read_data = {14'd0, mode};
            BAND:        read_data = {12'd0, band_override, band_value};
            CODE:        read_data = {5'd0, code_override, code_value};
            TRIM:        read_data = {10'd0, trim_override, trim_value};
            GEAR:        read_data = {13'd0, start_gear};
            LOCK_COUNT:  read_data = {6'd0, lock_count};
            LOCK_WINDOW: read_data = {13'd0, lock_window};
            DUTY_STEP:   read_data = {8'd0, duty_step};
            SETTLE:      read_data = {4'd0, settle_cycles};
            PUMP_N12:    read_data = pump_n12;
            PUMP_N14:    read_data = pump_n14;
            PUMP_N16:    read_data = pump_n16;
            STATUS:      read_data = {2'd0, trim, band, busy, asleep, lost_seen, refused, cal_fail, locked};
            CODE_STATUS: read_data = {3'd0, gear, code};
            default:     read_data = '0;
        endcase
    end

endmodule
