//------------------------------------------------------------------------------
// revramp_cosim.sv  one-vector wrapper of the logic for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_cosim (
    input  logic [5:0]  din,
    output logic [29:0] dout
);

    // vlnggen and ivlng reorder named ports, so everything crosses as two vectors
    revramp_logic logic_core (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .dh     (din[2]),
        .dl     (din[3]),
        .early  (din[4]),
        .ready  (din[5]),
        .run    (dout[0]),
        .insw   (dout[1]),
        .crst   (dout[2]),
        .xsel_a (dout[3]),
        .xsel_b (dout[4]),
        .sum_a  (dout[5]),
        .sum_b  (dout[6]),
        .smp_a  (dout[7]),
        .smp_b  (dout[8]),
        .dac_a  (dout[12:9]),
        .dac_b  (dout[16:13]),
        .os_a   (dout[17]),
        .os_b   (dout[18]),
        .code   (dout[28:19]),
        .valid  (dout[29])
    );

endmodule
