`timescale 1ps/1ps

module wrapper_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        q1 = 1'b0;
    logic        q2 = 1'b0;
    logic        fb = 1'b0;
    logic [16:0] dout0;
    logic [18:0] dout1;

    cosim_wrapper dut (.din({fb, q2, q1, rst_n, ref_clk}), .dout0(dout0), .dout1(dout1));

    wire [4:0] lsb     = dout0[16:12];
    wire       lock    = dout1[18];
    wire       div_rst = dout1[17];
    wire       az_en   = dout1[16];
    wire       hold    = dout1[15];
    wire       pfd_en  = dout1[14];
    wire       pd      = dout1[13];
    wire       sleep   = dout1[12];
    wire [1:0] sel     = dout1[11:10];
    wire [1:0] icp     = dout1[9:8];
    wire [4:0] trim    = dout1[7:3];
    wire [2:0] band    = dout1[2:0];

    always #2000 ref_clk = !ref_clk;

    // fb at the reference rate, 300 ps after each rising edge
    always @(posedge ref_clk) begin
        #300 fb = 1'b1;
        #400 fb = 1'b0;
    end

    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;
    int sleep_edge = 0;
    int wake_edge = 0;
    int lock_edge = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // The comparator alternates, so the code dithers and the window holds.
    always @(negedge ref_clk) q1 = !q1;

    always @(posedge ref_clk) begin
        #100;
        if ($isunknown(dout0) || $isunknown(dout1)) begin
            unknown_outputs++;
            if (unknown_outputs < 3) $display("UNKNOWN at %0t ps: %b %b", $time, dout0, dout1);
        end
        if (rst_n) begin
            edges++;
            if (sleep && !sleep_edge) sleep_edge = edges;
            if (!sleep && sleep_edge && !wake_edge) wake_edge = edges;
            if (lock && !lock_edge) lock_edge = edges;
        end
    end

    // Run with +band=5 +trim=9 +icp=2 +nsel=2 +code=600 +standby=200 +wake=210.
    // d_cosim's shim sets every input from unknown to 0 at the start, which
    // gives the asynchronous reset its falling edge.
    initial begin
        #10 rst_n = 1'b0;
        #990;
        check(div_rst === 1'b1 && pfd_en === 1'b0 && sleep === 1'b0 && lock === 1'b0, "outputs in reset");
        check(band == 5 && trim == 9 && icp == 2 && sel == 2, "presets on the output vector");
        #1500 rst_n = 1'b1;
        repeat (240) @(posedge ref_clk);
        #200;
        check(lock_edge > 0 && lock_edge < 200, $sformatf("lock on edge %0d", lock_edge));
        check(sleep_edge == 204, $sformatf("sleep on edge %0d, expected 204", sleep_edge));
        check(wake_edge == 211, $sformatf("sleep released on edge %0d, expected 211", wake_edge));
        check(hold === 1'b0 && div_rst === 1'b0 && pfd_en === 1'b1, "tracking again after the wake");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
