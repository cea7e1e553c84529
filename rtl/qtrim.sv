// Q trim register and tap decode
`timescale 1ns/1ps

module qtrim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [3:0]  code,
    output logic [15:0] sel
);

    logic [3:0] code_q;

    // hold the code, reset to the centre tap
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= 4'd8;
        else if (load)
            code_q <= code;
    end

    // decode one tap for every register state
    assign sel = 16'd1 << code_q;

endmodule
