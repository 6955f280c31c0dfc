`timescale 1ps/1ps

module logic_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       q1 = 1'b0;
    logic [2:0] preset_band = 3'd3;
    logic [9:0] preset_code = 10'd512;
    logic [4:0] preset_trim = 5'd16;
    logic [1:0] preset_icp = 2'd1;
    logic [1:0] nsel = 2'd1;
    logic [2:0] gear = 3'd0;
    logic       track = 1'b1;
    logic [7:0] start = 8'd4;

    logic [3:0] row;
    logic [7:0] col;
    logic [4:0] lsb;
    logic [2:0] band;
    logic [4:0] trim;
    logic [1:0] icp;
    logic [1:0] sel;
    logic       sleep, pd, pfd_en, hold, az_en, div_rst, lock;
    logic [15:0] read_data;

    giga_retain_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .q1(q1), .q2(1'b0), .fb(1'b0), .bypass(1'b1),
        .preset_band(preset_band), .preset_code(preset_code), .preset_trim(preset_trim),
        .preset_icp(preset_icp), .nsel(nsel), .gear(gear), .track(track), .start(start),
        .reg_address(4'h0), .reg_write_data(16'h0000), .reg_write(1'b0), .reg_read_data(read_data),
        .row(row), .col(col), .lsb(lsb), .band(band), .trim(trim), .icp(icp), .sel(sel),
        .sleep(sleep), .pd(pd), .pfd_en(pfd_en), .hold(hold), .az_en(az_en), .div_rst(div_rst),
        .lock(lock)
    );

    wire [9:0]  code = dut.counter.code;
    wire [52:0] outputs = {read_data, lock, sleep, div_rst, az_en, hold, pfd_en, pd, sel, icp, trim,
                           band, lsb, col, row};

    always #2000 ref_clk = !ref_clk;

    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic logic [16:0] decoded(input int value);
        int unary = value >> 5;
        logic [3:0] rows;
        logic [7:0] cols;
        for (int r = 0; r < 4; r++) rows[r] = (unary >> 3) >= r;
        for (int c = 0; c < 8; c++) cols[c] = (unary & 7) > c;
        return {5'(value), cols, rows};
    endfunction

    task automatic count_unknown(input string when);
        for (int i = 0; i < 53; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t ps: output bit %0d %s", $time, i, when);
            end
    endtask

    // Resets with new presets and returns after the release, 1 ns past a rising edge.
    task automatic restart(input int new_code, input int new_gear, input int new_start,
                           input bit new_track);
        @(negedge ref_clk);
        rst_n = 1'b0;
        preset_code = new_code;
        gear = new_gear;
        start = new_start;
        track = new_track;
        #1000;
        check(div_rst === 1'b1 && pfd_en === 1'b0 && pd === 1'b0 && sleep === 1'b0
              && hold === 1'b0 && az_en === 1'b1 && lock === 1'b0, "controls in reset");
        check({lsb, col, row} === decoded(512) && code === 10'd512, "code in reset");
        @(posedge ref_clk);
        #1000 rst_n = 1'b1;
        count_unknown("after reset");
    endtask

    // Waits for pfd_en and checks that it rises on a falling edge after the start count.
    task automatic wait_for_tracking(input int expected_edges);
        int edges = 0;
        fork
            @(posedge pfd_en);
            forever @(posedge ref_clk) edges++;
        join_any
        disable fork;
        check(ref_clk === 1'b0, "pfd_en rises after a falling edge of ref");
        check(edges == expected_edges,
              $sformatf("pfd_en after %0d rising edges, expected %0d", edges, expected_edges));
    endtask

    // The code moves on the rising edge, and every DAC line follows on that edge.
    always @(posedge ref_clk) begin
        #1;
        if (rst_n) check({lsb, col, row} === decoded(code), $sformatf("lines of code %0d", code));
    end

    initial begin
        int previous;
        int expected;

        // RESET
        #100 rst_n = 1'b0;
        #1 count_unknown("in reset");
        check({lsb, col, row} === decoded(512), "lines in reset");
        check(band == 3 && trim == 16 && icp == 1 && sel == 1, "static presets");

        // COUNTING START AND R2
        q1 = 1'b1;
        restart(600, 0, 4, 1);
        wait_for_tracking(4);
        check(code == 600, "preset loaded after release");
        @(posedge ref_clk) #1 check(code == 600, "no count on the first edge after pfd_en");
        repeat (10) @(posedge ref_clk);
        #1 check(code == 610, $sformatf("ten cycles of q = 1 give %0d, expected 610", code));
        @(negedge ref_clk) q1 = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 check(code == 607, $sformatf("three cycles of q = 0 give %0d, expected 607", code));

        restart(700, 0, 0, 1);
        wait_for_tracking(0);

        // NO TRACKING
        restart(300, 0, 2, 0);
        q1 = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1 check(pfd_en === 1'b0 && code == 300, "track = 0 holds the preset");

        // SATURATION
        restart(1020, 0, 4, 1);
        wait_for_tracking(4);
        repeat (12) @(posedge ref_clk);
        #1 check(code == 1023, $sformatf("saturation at the top gives %0d", code));
        q1 = 1'b0;
        restart(3, 0, 4, 1);
        wait_for_tracking(4);
        repeat (12) @(posedge ref_clk);
        #1 check(code == 0, $sformatf("saturation at the bottom gives %0d", code));
        q1 = 1'b1;
        restart(1000, 5, 4, 1);
        wait_for_tracking(4);
        repeat (2) @(posedge ref_clk);
        #1 check(code == 1023, $sformatf("a 32-LSB step saturates at %0d", code));

        // GEAR SEQUENCE
        restart(512, 5, 4, 1);
        wait_for_tracking(4);
        @(posedge ref_clk) #1 previous = code;
        for (int cycle = 0; cycle < 32 * 6 + 20; cycle++) begin
            expected = (cycle < 32 * 5) ? 32 >> (cycle / 32) : 1;
            @(negedge ref_clk) q1 = cycle[0];
            @(posedge ref_clk) #1;
            check(int'(code) - previous == (q1 ? expected : -expected),
                  $sformatf("cycle %0d moved %0d, expected step %0d", cycle, int'(code) - previous, expected));
            previous = code;
        end

        // DECODER
        restart(0, 0, 0, 0);
        for (int value = 0; value < 1024; value++) begin
            @(negedge ref_clk) preset_code = value;
            @(posedge ref_clk) #1;
            check({lsb, col, row} === decoded(value), $sformatf("decoder at code %0d", value));
        end

        // SUMMARY
        count_unknown("at the end");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
