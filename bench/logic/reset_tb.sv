// ==========================================================================
//  reset_tb.sv      felpre_ctrl outputs known after reset
// ==========================================================================

`timescale 1ns/1ps

module reset_tb;

    localparam real HalfPeriod = 50.0;
    localparam int  Seed       = 27;

    logic clk, rst_n, range;
    logic sel_4p, rst_fb, ready;
    logic [2:0] unknown;
    int seed = Seed;

    felpre_ctrl dut (.*);

    // output sampling
    // Every output is sampled at both clock edges, so an X that lives for
    // half a cycle is still counted.
    logic checking = 1'b0;

    task automatic sample;
        if ($isunknown(sel_4p)) unknown[0] = 1'b1;
        if ($isunknown(rst_fb)) unknown[1] = 1'b1;
        if ($isunknown(ready))  unknown[2] = 1'b1;
    endtask

    always @(clk)
        if (checking) #(HalfPeriod / 5) sample();

    task automatic run_cycles(input int count);
        repeat (count) begin
            #(HalfPeriod) clk = 1'b1;
            #(HalfPeriod) clk = 1'b0;
        end
    endtask

    task automatic random_cycles(input int count, input int hold, input bit unknown_range);
        repeat (count / hold) begin
            range = unknown_range && $urandom(seed) % 3 == 0 ? 1'bx : $urandom(seed) % 2;
            run_cycles(hold);
        end
    endtask

    initial begin
        unknown = '0;

        // inputs unknown
        clk   = 1'bx;
        rst_n = 1'bx;
        range = 1'bx;
        #200;

        // reset asserted with the clock still unknown
        rst_n = 1'b0;
        #(HalfPeriod);
        checking = 1'b1;
        sample();
        #200;

        // clock and range random in reset
        clk = 1'b0;
        random_cycles(40, 1, 1'b1);

        // release between clock edges
        // range first moves every cycle, then holds long enough for windows
        // to close and ready to rise.
        #(HalfPeriod / 2) rst_n = 1'b1;
        random_cycles(60, 1, 1'b0);
        random_cycles(1200, 300, 1'b0);

        // reset asserted mid-cycle inside a window
        range = ~range;
        run_cycles(100);
        #(HalfPeriod / 3) rst_n = 1'b0;
        random_cycles(20, 1, 1'b1);
        rst_n = 1'b1;
        random_cycles(900, 300, 1'b0);

        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != '0)
            $fatal(1, "unknown after reset: sel_4p %b, rst_fb %b, ready %b",
                   unknown[0], unknown[1], unknown[2]);
        $finish;
    end

endmodule
