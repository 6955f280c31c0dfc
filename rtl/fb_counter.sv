// Counts fb edges in their own domain and hands the count to ref in Gray code.
module fb_counter (
    input  logic        fb,
    input  logic        clk,
    input  logic        rst_n,
    output logic [11:0] count
);

    logic [11:0] binary;
    logic [11:0] gray;
    logic [11:0] gray_sampled;

    function automatic logic [11:0] to_gray(input logic [11:0] value);
        to_gray = value ^ (value >> 1);
    endfunction

    function automatic logic [11:0] from_gray(input logic [11:0] value);
        from_gray[11] = value[11];
        for (int i = 10; i >= 0; i--)
            from_gray[i] = from_gray[i + 1] ^ value[i];
    endfunction

    // FB DOMAIN
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 12'd1;
            gray   <= to_gray(binary + 12'd1);
        end
    end

    // In lock fb lands within a few ps of the rising ref edge, so the count is
    // sampled on the falling edge, half a period away from any change.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gray_sampled <= '0;
        else
            gray_sampled <= gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= from_gray(gray_sampled);
    end

endmodule
