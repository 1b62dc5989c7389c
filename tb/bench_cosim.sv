// d_cosim top of the transistor benches: the controller's wrapper beside the bench processor, in one Icarus run,
// because ngspice runs one VVP simulation at a time.
`timescale 1ns / 1ps

module bench_cosim #(
    parameter int RESTORE_CYCLES = 4096,
    parameter int PATTERN = 0
) (
    input  logic [7:0]  din,
    output logic [53:0] dout
);

    // din: clk rst_n cs q3 q2 q1 q0 ready
    logic [26:0] controller_out;
    logic        rst_n, cs, we, mark, done;
    logic [5:0]  a;
    logic [3:0]  d, m;
    logic [7:0]  errors;

    sa_cal_cosim #(.RESTORE_CYCLES(RESTORE_CYCLES)) controller (
        .din(din[7:1]),
        .dout(controller_out)
    );

    macro_cpu #(.PATTERN(PATTERN), .CHECKED(PATTERN == 1 ? 4'b0001 : 4'b1111)) cpu (
        .clk(din[7]),
        .ready(din[0]),
        .q(din[4:1]),
        .rst_n(rst_n),
        .cs(cs),
        .we(we),
        .a(a),
        .d(d),
        .m(m),
        .mark(mark),
        .done(done),
        .errors(errors)
    );

    assign dout = {controller_out, rst_n, cs, we, a, d, m, mark, done, errors};

endmodule
