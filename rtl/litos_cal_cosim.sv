module litos_cal_cosim (
    input  logic [3:0] din,
    output logic [6:0] dout
);

    litos_cal calibration (
        .clk    (din[0]),
        .en     (din[1]),
        .vin_ok (din[2]),
        .cmp    (din[3]),
        .trim   (dout[4:0]),
        .run    (dout[5]),
        .ready  (dout[6])
    );

endmodule
