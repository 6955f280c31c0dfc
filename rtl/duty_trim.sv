// Successive approximation of the duty trim on comparator 2.
module duty_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] step_cycles,    // detector settling time
    input  logic       q2,             // 1 when the duty is above 50 %
    input  logic       az_ready,       // q2 comes from an auto-zeroed decision
    output logic       az_wait,        // keeps auto-zero off while the detector settles
    output logic [4:0] trim,
    output logic       busy
);

    localparam logic [4:0] NEUTRAL_TRIM = 5'd16;

    logic [2:0] bit_index;
    logic [7:0] waited;
    logic [4:0] decided;

    // Bit k stays unless the duty is already above 50 %.
    assign decided = q2 ? trim & ~(5'd1 << bit_index) : trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= NEUTRAL_TRIM;
            bit_index <= '0;
            waited    <= '0;
            az_wait   <= 1'b0;
            busy      <= 1'b0;
        end else begin
            if (start) begin
                trim      <= 5'b10000;
                bit_index <= 3'd4;
                waited    <= 8'd1;
                az_wait   <= 1'b1;
                busy      <= 1'b1;
            end else if (busy && az_wait) begin
                if (waited >= step_cycles)
                    az_wait <= 1'b0;
                else
                    waited <= waited + 8'd1;
            end else if (busy && az_ready) begin
                if (bit_index == 3'd0) begin
                    trim <= decided;
                    busy <= 1'b0;
                end else begin
                    trim      <= decided | (5'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                    waited    <= 8'd1;
                    az_wait   <= 1'b1;
                end
            end
        end
    end

endmodule
