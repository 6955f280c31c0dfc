// Auto-zero enable for both comparators.
module autozero_schedule (
    input  logic clk,
    input  logic rst_n,
    input  logic awake,        // comparators powered
    input  logic duty_wait,    // duty detector settling
    output logic az_en,
    output logic ready         // the decision read at this edge follows AZ_PHASES auto-zero phases
);

    localparam int AZ_PHASES = 2;

    logic [1:0] phases;

    // A comparator auto-zeroes in the low half of every cycle that az_en spans.
    // Comparator 2 shares az_en and would otherwise pull its detector
    // capacitors toward each other in every cycle of the settling wait.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az_en  <= 1'b1;
            phases <= '0;
        end else begin
            az_en <= awake && !duty_wait;
            if (!az_en)
                phases <= '0;
            else if (phases != 2'(AZ_PHASES))
                phases <= phases + 2'd1;
        end
    end

    assign ready = phases == 2'(AZ_PHASES);

endmodule
