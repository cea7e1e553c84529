// qtrim reset test
`timescale 1ns/1ps

module qtrim_reset_tb;

    localparam real ASSERT_AT = 5.0;
    localparam real RELEASE_AT = 30.0;
    localparam real FIRST_EDGE_AT = 50.0;
    localparam real STEP = 0.5;

    // power-up: reset, load and code unknown, clock low until its first edge
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        load = 1'bx;
    logic [3:0]  code = 4'bxxxx;
    logic [15:0] sel;

    logic [15:0] unknown = '0;
    int samples = 0;

    qtrim dut (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .sel(sel));

    // sample every bit of sel, counting each bit that is ever X or Z
    task automatic sample(string phase);
        samples++;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if ($isunknown(sel[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN sel[%0d] = %b at %0.1f ns, %s", bit_index, sel[bit_index], $realtime, phase);
            end
        end
    endtask

    initial begin
        $display("qtrim_reset_tb: power-up with unknown inputs, reset asserted at %0.1f ns", ASSERT_AT);
        #(ASSERT_AT) rst_n = 1'b0;

        // held in reset, inputs still unknown
        #(STEP);
        while ($realtime < RELEASE_AT) begin
            sample("reset held");
            #(STEP);
        end

        // released, inputs defined but no clock edge yet
        rst_n = 1'b1;
        load = 1'b0;
        code = 4'd0;
        #(STEP);
        while ($realtime < FIRST_EDGE_AT) begin
            sample("released, before the first edge");
            #(STEP);
        end
        clk = 1'b1;

        $display("qtrim_reset_tb: sel = %b after reset", sel);
        $display("qtrim_reset_tb summary: samples %0d unknown_outputs %0d", samples, $countones(unknown));
        $finish;
    end

endmodule
