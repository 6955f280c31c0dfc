// Integrated clock gate, the kit's ICGx1 cell in synthesis and its behaviour in simulation.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_R icg (.CLK(clk), .ENA(enable), .SE(1'b0), .GCLK(gated));
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated = clk && enable_latched;
`endif

endmodule
