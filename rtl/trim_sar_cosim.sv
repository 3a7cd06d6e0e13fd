// Single-vector wrapper of trim_sar for d_cosim

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [3:0] inputs,   // clk rst_n enable comp
    output logic [7:0] outputs   // code[5:0] strobe done
);

    trim_sar sar (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .enable (inputs[1]),
        .comp   (inputs[0]),
        .code   (outputs[7:2]),
        .strobe (outputs[1]),
        .done   (outputs[0])
    );

endmodule
