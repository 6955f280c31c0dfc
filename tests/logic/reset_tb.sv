`timescale 1ps/1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        q1 = 1'bx;
    logic        q2 = 1'bx;
    logic        fb = 1'bx;
    logic        bypass;
    logic [3:0]  reg_address = 'x;
    logic [15:0] reg_write_data = 'x;
    logic        reg_write = 1'bx;
    logic        clock_on = 1'b0;

    logic [15:0] read_data;
    logic [3:0]  row;
    logic [7:0]  col;
    logic [4:0]  lsb;
    logic [2:0]  band;
    logic [4:0]  trim;
    logic [1:0]  icp;
    logic [1:0]  sel;
    logic        sleep, pd, pfd_en, hold, az_en, div_rst, lock;

    giga_retain_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .q1(q1), .q2(q2), .fb(fb), .bypass(bypass),
        .preset_band(3'd3), .preset_code(10'd600), .preset_trim(5'd16), .preset_icp(2'd1),
        .nsel(2'd1), .gear(3'd0), .track(1'b1), .start(8'd4),
        .reg_address(reg_address), .reg_write_data(reg_write_data), .reg_write(reg_write),
        .reg_read_data(read_data),
        .row(row), .col(col), .lsb(lsb), .band(band), .trim(trim), .icp(icp), .sel(sel),
        .sleep(sleep), .pd(pd), .pfd_en(pfd_en), .hold(hold), .az_en(az_en), .div_rst(div_rst),
        .lock(lock)
    );

    wire [52:0] outputs = {read_data, lock, div_rst, az_en, hold, pfd_en, pd, sleep, sel, icp, trim,
                           band, lsb, col, row};

    always #2000 if (clock_on) ref_clk = !ref_clk;

    // fb runs at the reference rate, 300 ps after each rising edge, once it is driven.
    always @(posedge ref_clk) if (fb !== 1'bx) begin
        #300 fb = 1'b1;
        #400 fb = 1'b0;
    end

    int unknown_outputs = 0;
    int checks = 0;

    task automatic count_unknown(input string when);
        checks++;
        for (int i = 0; i < 53; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("UNKNOWN at %0t ps: output bit %0d %s", $time, i, when);
            end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_address = address;
        reg_write_data = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    // Every output is checked at each edge of the reference once the reset has
    // been applied, and every read address is visited on the way.
    always @(ref_clk) begin
        #10;
        if (rst_n !== 1'bx) count_unknown($sformatf("bypass %0d", bypass));
    end

    task automatic run(input logic presets);
        // reset with no clock and unknown inputs
        clock_on = 1'b0;
        ref_clk = 1'b0;
        bypass = presets;
        rst_n = 1'bx;
        q1 = 1'bx;
        q2 = 1'bx;
        fb = 1'bx;
        reg_address = 'x;
        reg_write_data = 'x;
        reg_write = 1'bx;
        #1000 rst_n = 1'b0;
        #1000 count_unknown("in reset without a clock");

        // clock running in reset, then release with defined inputs
        clock_on = 1'b1;
        repeat (4) @(posedge ref_clk);
        q1 = 1'b0;
        q2 = 1'b0;
        fb = 1'b0;
        reg_address = 4'h0;
        reg_write_data = 16'h0000;
        reg_write = 1'b0;
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);

        // calibration start, and the comparators toggling
        if (!presets) begin
            write_register(4'h1, 16'h0001);
            write_register(4'h0, 16'h0001);
        end
        for (int cycle = 0; cycle < 2000; cycle++) begin
            @(negedge ref_clk);
            q1 = cycle[0];
            q2 = cycle[1];
            reg_address = 4'(cycle);
        end
    endtask

    initial begin
        run(1'b1);
        run(1'b0);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
