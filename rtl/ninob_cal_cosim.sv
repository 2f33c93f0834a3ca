// vlnggen reorders separate ports, so d_cosim sees one vector each way
module ninob_cal_cosim (
    input  logic [15:0] din,
    output logic [17:0] dout
);

    ninob_cal core (
        .clk       (din[15]),
        .rst_n     (din[14]),
        .cmp       (din[13]),
        .idle      (din[12]),
        .load      (din[11]),
        .interval  (din[10:7]),
        .load_code (din[6:0]),
        .trim      (dout[17:11]),
        .code      (dout[10:4]),
        .limit     (dout[3]),
        .cal       (dout[2]),
        .strobe    (dout[1]),
        .done      (dout[0])
    );

endmodule
