// d_cosim wrapper: one input vector and one output vector, for ngspice with Icarus.
`timescale 1ns / 1ps

module sa_cal_cosim #(
    parameter int RESTORE_CYCLES = 4096
) (
    input  logic [6:0]  din,
    output logic [26:0] dout
);

    logic        cal;
    logic [19:0] trim;
    logic        restore;
    logic [3:0]  row;
    logic        ready;

    sa_cal #(.RESTORE_CYCLES(RESTORE_CYCLES)) controller (
        .clk(din[6]),
        .rst_n(din[5]),
        .cs(din[4]),
        .q(din[3:0]),
        .cal(cal),
        .trim(trim),
        .restore(restore),
        .row(row),
        .ready(ready)
    );

    assign dout = {ready, cal, restore, row, trim};

endmodule
