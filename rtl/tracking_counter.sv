// Geared saturating up/down counter that steps the DAC code on the comparator output.
module tracking_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,          // code and gear take their presets
    input  logic [9:0] preset_code,
    input  logic [2:0] preset_gear,   // 5 starts at 32 LSB, 0 tracks at 1 LSB
    input  logic       enable,
    input  logic       q,
    output logic [9:0] code,
    output logic [2:0] gear,
    output logic [3:0] row,
    output logic [7:0] col,
    output logic [4:0] lsb
);

    localparam logic [9:0] RESET_CODE = 10'd512;
    localparam int DWELL_CYCLES = 32;

    logic [4:0]  dwell;
    logic [9:0]  step;
    logic [9:0]  code_next;
    logic [2:0]  gear_next;
    logic [4:0]  dwell_next;

    // NEXT CODE
    assign step = 10'd1 << gear;

    always_comb begin
        code_next  = code;
        gear_next  = gear;
        dwell_next = dwell;
        if (load) begin
            code_next  = preset_code;
            gear_next  = preset_gear;
            dwell_next = '0;
        end else if (enable) begin
            if (q)
                code_next = (code > 10'd1023 - step) ? 10'd1023 : code + step;
            else
                code_next = (code < step) ? 10'd0 : code - step;

            // gear change
            if (gear != 3'd0) begin
                if (dwell == 5'(DWELL_CYCLES - 1)) begin
                    gear_next  = gear - 3'd1;
                    dwell_next = '0;
                end else begin
                    dwell_next = dwell + 5'd1;
                end
            end
        end
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= RESET_CODE;
            gear  <= '0;
            dwell <= '0;
        end else begin
            code  <= code_next;
            gear  <= gear_next;
            dwell <= dwell_next;
        end
    end

    // DAC DECODER
    // The lines are decoded from code_next and registered, so every line of the
    // DAC switches on the same edge as the code itself.
    function automatic logic [3:0] row_lines(input logic [1:0] unary_row);
        for (int r = 0; r < 4; r++)
            row_lines[r] = unary_row >= 2'(r);
    endfunction

    function automatic logic [7:0] col_lines(input logic [2:0] unary_col);
        for (int c = 0; c < 8; c++)
            col_lines[c] = unary_col > 3'(c);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            row <= row_lines(RESET_CODE[9:8]);
            col <= col_lines(RESET_CODE[7:5]);
            lsb <= RESET_CODE[4:0];
        end else begin
            row <= row_lines(code_next[9:8]);
            col <= col_lines(code_next[7:5]);
            lsb <= code_next[4:0];
        end
    end

endmodule
