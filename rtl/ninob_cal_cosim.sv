// vlnggen reorders separate ports, so d_cosim sees one vector each way
module ninob_cal_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    ninob_cal core (
        .clk    (din[2]),
        .rst_n  (din[1]),
        .cmp    (din[0]),
        .trim   (dout[9:3]),
        .cal    (dout[2]),
        .strobe (dout[1]),
        .done   (dout[0])
    );

endmodule
