// Pump table with a setting out of range, which the reader must refuse.
localparam logic [1:0] PUMP_TABLE [0:2][0:7] = '{
    '{2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1},
    '{2'd1, 2'd1, 2'd4, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1},
    '{2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1, 2'd1}
};
