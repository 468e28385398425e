// Calibration co-simulation wrapper

`timescale 1ns / 1ps

module mic_cal_cosim (
    input  [2:0] din,
    output [9:0] dout
);

    wire       preset;
    wire       az;
    wire       inj;
    wire       strobe;
    wire [4:0] code;
    wire       cal_done;

    mic_cal calibration (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .preset  (preset),
        .az      (az),
        .inj     (inj),
        .strobe  (strobe),
        .code    (code),
        .cal_done(cal_done)
    );

    assign dout = {cal_done, code, preset, az, inj, strobe};

endmodule
