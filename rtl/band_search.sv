// Band calibration and the band step from a rail, on fb counts at fixed codes.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,           // full calibration
    input  logic        step,            // band step from a rail
    input  logic        step_up,         // the rail is the top one
    input  logic        band_override,
    input  logic [2:0]  override_band,
    input  logic        code_override,
    input  logic [9:0]  override_code,
    input  logic [11:0] fb_count,
    output logic [2:0]  band,
    output logic [9:0]  code,
    output logic        busy,
    output logic        done,            // one cycle, band and code hold the result
    output logic        fail             // until the next start or step
);

    localparam int COUNT_CYCLES = 256;
    localparam logic [11:0] TARGET = 12'd256;    // fb edges in COUNT_CYCLES at the wanted frequency
    localparam int SETTLE_CYCLES = 4;            // DAC, ring and the two synchronizer stages
    localparam logic [9:0] MID_CODE = 10'd512;

    typedef enum logic [2:0] {
        IDLE, SEARCH, CHOSEN, NEIGHBOUR, RANGE_LOW, RANGE_HIGH, DIVIDE
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic [11:0] count_start;
    logic        measured;
    logic [11:0] measurement;

    logic [2:0]  result;
    logic [1:0]  bit_index;
    logic [2:0]  chosen;
    logic [2:0]  other;
    logic        has_other;
    logic        stepping;
    logic        band_fixed;
    logic [7:0]  tried;
    logic [7:0]  tried_next;
    logic [2:0]  untried;
    logic [11:0] count_chosen;
    logic [11:0] count_low;

    logic [20:0] remainder;
    logic [20:0] divisor;
    logic [10:0] quotient;
    logic [3:0]  divide_steps;
    logic [2:0]  decided;

    // MEASUREMENT
    // A measurement runs whenever the timer is non-zero, on the band and code
    // that this module drives.
    assign measured    = timer == 9'(SETTLE_CYCLES + COUNT_CYCLES);
    assign measurement = fb_count - count_start;

    assign decided = (measurement > TARGET) ? result : band;

    // Bands whose range was counted, and the lowest one that was not.
    assign tried_next = tried | (8'd1 << band);

    always_comb begin
        untried = 3'd0;
        for (int b = 7; b >= 0; b--)
            if (!tried_next[b]) untried = 3'(b);
    end

    function automatic logic [11:0] distance(input logic [11:0] count);
        if (count > TARGET)
            distance = count - TARGET;
        else
            distance = TARGET - count;
    endfunction

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            count_start  <= '0;
            band         <= 3'd3;
            code         <= MID_CODE;
            done         <= 1'b0;
            fail         <= 1'b0;
            result       <= '0;
            bit_index    <= '0;
            chosen       <= '0;
            other        <= '0;
            has_other    <= 1'b0;
            stepping     <= 1'b0;
            band_fixed   <= 1'b0;
            tried        <= '0;
            count_chosen <= '0;
            count_low    <= '0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= '0;
            divide_steps <= '0;
        end else begin
            done <= 1'b0;

            if (timer != 9'd0)
                timer <= measured ? 9'd0 : timer + 9'd1;
            if (timer == 9'(SETTLE_CYCLES))
                count_start <= fb_count;

            case (state)
                IDLE: begin
                    if (start && band_override && code_override) begin
                        band <= override_band;
                        code <= override_code;
                        fail <= 1'b0;
                        done <= 1'b1;
                    end else if (start && band_override) begin
                        fail       <= 1'b0;
                        stepping   <= 1'b0;
                        band_fixed <= 1'b1;
                        tried      <= '0;
                        has_other <= 1'b0;
                        band      <= override_band;
                        code      <= 10'd0;
                        timer     <= 9'd1;
                        state     <= RANGE_LOW;
                    end else if (start || (step && (step_up ? band == 3'd7 : band == 3'd0))) begin
                        fail       <= 1'b0;
                        stepping   <= 1'b0;
                        band_fixed <= 1'b0;
                        tried      <= '0;
                        result    <= '0;
                        bit_index <= 2'd2;
                        band      <= 3'd4;
                        code      <= MID_CODE;
                        timer     <= 9'd1;
                        state     <= SEARCH;
                    end else if (step) begin
                        fail       <= 1'b0;
                        stepping   <= 1'b1;
                        band_fixed <= 1'b0;
                        tried      <= '0;
                        has_other <= 1'b0;
                        band      <= step_up ? band + 3'd1 : band - 3'd1;
                        code      <= 10'd0;
                        timer     <= 9'd1;
                        state     <= RANGE_LOW;
                    end
                end

                // Binary search over three bits at mid code.
                SEARCH: begin
                    if (measured) begin
                        result <= decided;
                        timer  <= 9'd1;
                        if (bit_index == 2'd0) begin
                            band  <= decided;
                            state <= CHOSEN;
                        end else begin
                            band      <= decided | (3'd1 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                        end
                    end
                end

                // The chosen band and the neighbour on the target's side, counted
                // again, because bands need not be monotonic on a die.
                CHOSEN: begin
                    if (measured) begin
                        count_chosen <= measurement;
                        chosen       <= band;
                        if (measurement < TARGET && band != 3'd7) begin
                            band  <= band + 3'd1;
                            timer <= 9'd1;
                            state <= NEIGHBOUR;
                        end else if (measurement > TARGET && band != 3'd0) begin
                            band  <= band - 3'd1;
                            timer <= 9'd1;
                            state <= NEIGHBOUR;
                        end else begin
                            has_other <= 1'b0;
                            code      <= 10'd0;
                            timer     <= 9'd1;
                            state     <= RANGE_LOW;
                        end
                    end
                end

                NEIGHBOUR: begin
                    if (measured) begin
                        has_other <= 1'b1;
                        code      <= 10'd0;
                        timer     <= 9'd1;
                        state     <= RANGE_LOW;
                        if (distance(measurement) < distance(count_chosen)) begin
                            other <= chosen;
                        end else begin
                            other <= band;
                            band  <= chosen;
                        end
                    end
                end

                // Range of the nearer band, then of the other one if the target
                // lies outside it.
                RANGE_LOW: begin
                    if (measured) begin
                        count_low <= measurement;
                        code      <= 10'd1023;
                        timer     <= 9'd1;
                        state     <= RANGE_HIGH;
                    end
                end

                RANGE_HIGH: begin
                    if (measured) begin
                        tried <= tried_next;
                        if (count_low <= TARGET && TARGET <= measurement) begin
                            if (code_override || measurement == count_low) begin
                                code  <= code_override ? override_code : MID_CODE;
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                remainder    <= {9'd0, TARGET - count_low} << 10;
                                divisor      <= {9'd0, measurement - count_low} << 10;
                                quotient     <= '0;
                                divide_steps <= 4'd11;
                                state        <= DIVIDE;
                            end
                        end else if (has_other) begin
                            has_other <= 1'b0;
                            band      <= other;
                            code      <= 10'd0;
                            timer     <= 9'd1;
                            state     <= RANGE_LOW;
                        end else if (stepping) begin
                            stepping  <= 1'b0;
                            tried     <= '0;
                            result    <= '0;
                            bit_index <= 2'd2;
                            band      <= 3'd4;
                            code      <= MID_CODE;
                            timer     <= 9'd1;
                            state     <= SEARCH;
                        end else if (!band_fixed && tried_next != 8'hff) begin
                            // Out-of-order bands on a die can hide the target from
                            // the search, so the remaining bands are tried in turn.
                            band  <= untried;
                            code  <= 10'd0;
                            timer <= 9'd1;
                            state <= RANGE_LOW;
                        end else begin
                            fail  <= 1'b1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end

                // Start code by linear interpolation between the counts at codes
                // 0 and 1023, one quotient bit a cycle.
                DIVIDE: begin
                    if (divide_steps != 4'd0) begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient  <= {quotient[9:0], 1'b1};
                        end else begin
                            quotient  <= {quotient[9:0], 1'b0};
                        end
                        divisor      <= divisor >> 1;
                        divide_steps <= divide_steps - 4'd1;
                    end else begin
                        code  <= quotient[10] ? 10'd1023 : quotient[9:0];
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
