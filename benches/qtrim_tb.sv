// qtrim self-checking testbench
`timescale 1ns/1ps

module qtrim_tb;

    localparam real PERIOD = 20.0;
    localparam int TAPS = 16;
    localparam int RESET_CODE = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        load = 1'b0;
    logic [3:0]  code = 4'd0;
    logic [15:0] sel;

    int expected = RESET_CODE;
    int checks = 0;
    int failures = 0;

    qtrim dut (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .sel(sel));

    always #(PERIOD / 2) clk = ~clk;

    // reference decode, one tap for the held code
    function automatic logic [15:0] taps_for(int held);
        logic [15:0] taps;
        for (int tap = 0; tap < TAPS; tap++)
            taps[tap] = (tap == held);
        return taps;
    endfunction

    function automatic int ones(logic [15:0] value);
        int count = 0;
        for (int tap = 0; tap < TAPS; tap++)
            if (value[tap] === 1'b1)
                count++;
        return count;
    endfunction

    // compare sel with the model and with the one-hot rule
    task automatic check(string step);
        logic [15:0] want;
        want = taps_for(expected);
        checks++;
        if (sel !== want || ones(sel) != 1) begin
            failures++;
            $display("FAIL %s at %0.1f ns: sel %b, model code %0d wants %b",
                     step, $realtime, sel, expected, want);
        end
    endtask

    // drive away from the rising edge, then step the model on the edge
    task automatic cycle(logic load_value, logic [3:0] code_value);
        @(negedge clk);
        load = load_value;
        code = code_value;
        @(posedge clk);
        if (!rst_n)
            expected = RESET_CODE;
        else if (load_value)
            expected = code_value;
        #1;
    endtask

    initial begin
        $display("qtrim_tb: reset");
        #1 rst_n = 1'b0;
        #1 check("reset asserted");
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        #1 check("reset released");

        // every code loaded and read back, from every held code
        $display("qtrim_tb: every code from every code");
        for (int from = 0; from < TAPS; from++) begin
            for (int to = 0; to < TAPS; to++) begin
                cycle(1'b1, from[3:0]);
                check($sformatf("load %0d", from));
                cycle(1'b1, to[3:0]);
                check($sformatf("load %0d after %0d", to, from));
            end
        end

        // load low holds the code while code moves
        $display("qtrim_tb: hold with load low");
        for (int held = 0; held < TAPS; held++) begin
            cycle(1'b1, held[3:0]);
            for (int step = 1; step <= 5; step++) begin
                cycle(1'b0, 4'(held + 3 * step + 1));
                check($sformatf("hold %0d, step %0d", held, step));
            end
            cycle(1'b0, ~held[3:0]);
            check($sformatf("hold %0d against its complement", held));
        end

        // reset in the middle of a load, released just after and just before an edge
        $display("qtrim_tb: reset during a load");
        for (int loaded = 0; loaded < TAPS; loaded++) begin
            cycle(1'b1, loaded[3:0]);
            @(negedge clk);
            load = 1'b1;
            code = 4'(loaded + 5);
            #3 rst_n = 1'b0;
            expected = RESET_CODE;
            #1 check($sformatf("reset during load of %0d", loaded + 5));
            @(posedge clk);
            #1 check("edge with reset and load both asserted");

            // release 0.5 ns after an edge, so code 8 holds until the next edge
            @(posedge clk);
            #0.5 rst_n = 1'b1;
            #0.5 check("release just after an edge");
            @(posedge clk);
            expected = (loaded + 5) % TAPS;
            #1 check("first load after release");

            // release 0.5 ns before an edge with load low, so code 8 is kept
            @(negedge clk);
            load = 1'b0;
            rst_n = 1'b0;
            expected = RESET_CODE;
            #1 check("reset asserted with load low");
            #(PERIOD / 2 - 1.5) rst_n = 1'b1;
            @(posedge clk);
            #1 check("release just before an edge, load low");

            // release 0.5 ns before an edge with load high, so the edge loads
            @(negedge clk);
            load = 1'b1;
            code = loaded[3:0];
            rst_n = 1'b0;
            expected = RESET_CODE;
            #1 check("reset asserted with load high");
            #(PERIOD / 2 - 1.5) rst_n = 1'b1;
            @(posedge clk);
            expected = loaded;
            #1 check("release just before an edge, load high");
        end

        // a sweep of every register state with a check on every clock
        $display("qtrim_tb: every state, checked each clock");
        for (int state = TAPS - 1; state >= 0; state--) begin
            cycle(1'b1, state[3:0]);
            check($sformatf("state %0d", state));
            cycle(1'b0, 4'(state ^ 4'hf));
            check($sformatf("state %0d held", state));
        end

        $display("qtrim_tb summary: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
