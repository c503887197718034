// Single-vector wrapper of the calibration logic for ngspice d_cosim.
module situtune_cal_cosim (
    input  logic [11:0] din,   // {clk, rst_n, en, warm, code_in[6:0], osc}
    output logic [11:0] dout   // {code[6:0], done, err, win, cal, kick}
);

    situtune_cal logic_core (
        .clk     (din[11]),
        .rst_n   (din[10]),
        .en      (din[9]),
        .warm    (din[8]),
        .code_in (din[7:1]),
        .osc     (din[0]),
        .code    (dout[11:5]),
        .done    (dout[4]),
        .err     (dout[3]),
        .win     (dout[2]),
        .cal     (dout[1]),
        .kick    (dout[0])
    );

endmodule
