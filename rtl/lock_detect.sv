// Lock and loss-of-lock detection from the code window and the fb count.
module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,        // tracking at 1 LSB
    input  logic [9:0]  code,
    input  logic [11:0] fb_count,
    input  logic [2:0]  window,        // allowed code excursion, ±LSB
    input  logic [9:0]  lock_count,    // reference cycles in a window
    output logic        locked,
    output logic        lost,          // one cycle, on loss of lock
    output logic        rail           // code at 0 or 1023 while tracking
);

    logic        started;
    logic [9:0]  elapsed;
    logic [9:0]  code_min;
    logic [9:0]  code_max;
    logic [11:0] count_start;
    logic        bad_before;

    logic        window_end;
    logic [11:0] fb_delta;
    logic [11:0] count_error;
    logic        code_good;
    logic        count_good;
    logic        count_bad;
    logic        at_rail;

    // WINDOW RESULT
    assign window_end  = started && elapsed == lock_count;
    assign fb_delta    = fb_count - count_start;
    assign count_error = fb_delta - {2'b00, lock_count};
    assign code_good   = {1'b0, code_max} - {1'b0, code_min} <= {6'd0, window, 1'b0};
    assign count_good  = count_error == 12'd0 || count_error == 12'd1 || count_error == 12'hfff;
    assign count_bad   = !count_good;
    assign at_rail     = code == 10'd0 || code == 10'd1023;

    // WINDOWS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started     <= 1'b0;
            elapsed     <= '0;
            code_min    <= '0;
            code_max    <= '0;
            count_start <= '0;
        end else if (!active) begin
            started <= 1'b0;
            elapsed <= '0;
        end else if (!started || window_end) begin
            started     <= 1'b1;
            elapsed     <= 10'd1;
            code_min    <= code;
            code_max    <= code;
            count_start <= fb_count;
        end else begin
            elapsed <= elapsed + 10'd1;
            if (code < code_min) code_min <= code;
            if (code > code_max) code_max <= code;
        end
    end

    // LOCK STATE
    // One window with the code excursion too large is forgiven, two in a row are
    // not, because comparator noise can push a single window over.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            lost       <= 1'b0;
            rail       <= 1'b0;
            bad_before <= 1'b0;
        end else begin
            lost <= 1'b0;
            rail <= active && at_rail;
            if (!active) begin
                locked     <= 1'b0;
                bad_before <= 1'b0;
            end else if (at_rail) begin
                locked     <= 1'b0;
                lost       <= locked;
                bad_before <= 1'b0;
            end else if (window_end) begin
                if (!locked) begin
                    locked     <= code_good && count_good;
                    bad_before <= 1'b0;
                end else if (count_bad || (!code_good && bad_before)) begin
                    locked     <= 1'b0;
                    lost       <= 1'b1;
                    bad_before <= 1'b0;
                end else begin
                    bad_before <= !code_good;
                end
            end
        end
    end

endmodule
