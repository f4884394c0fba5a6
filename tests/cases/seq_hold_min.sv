// minimum hold parameter for the reader's test
module hold_case;
    localparam logic [6:0] HOLD_MIN = 7'd11;
endmodule
