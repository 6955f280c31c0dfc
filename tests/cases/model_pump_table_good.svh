// Known-answer input for the pump table reader, written by hand.
localparam logic [1:0] PUMP_TABLE [0:2][0:7] = '{
    '{2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1},   // N = 12, bands 0 to 7
    '{2'd0, 2'd1, 2'd2, 2'd3, 2'd0, 2'd1, 2'd2, 2'd3},   // N = 14
    '{2'd2, 2'd2, 2'd2, 2'd2, 2'd2, 2'd2, 2'd2, 2'd2}    // N = 16
};
