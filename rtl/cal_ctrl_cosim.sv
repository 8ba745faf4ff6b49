`timescale 1ns / 1ps

// d_cosim takes one input and one output vector
module cal_ctrl_cosim (
    input  logic [2:0] in_bus,
    output logic [9:0] out_bus
);

    logic [5:0] code;
    logic cal_en, strobe, settle, done;

    cal_ctrl controller (
        .clk(in_bus[2]),
        .rst_n(in_bus[1]),
        .cmp(in_bus[0]),
        .code(code),
        .cal_en(cal_en),
        .strobe(strobe),
        .settle(settle),
        .done(done)
    );

    assign out_bus = {code, cal_en, strobe, settle, done};

endmodule
