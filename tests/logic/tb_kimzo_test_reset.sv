`timescale 1ns / 1ps

// Prints "checks = N" and "unknown_outputs = N", the samples of done and pass that were X or Z.
module tb_kimzo_test_reset;

    localparam int CYCLES = 5;

    logic clk;
    logic rst_n;
    logic test_en;
    logic dout1;
    logic dout2;
    logic dout3;
    logic done;
    logic pass;

    int checks = 0;
    int unknown = 0;

    kimzo_test dut (.*);

    initial begin
        clk = 1'b0;
        forever #50 clk = ~clk;
    end

    task automatic sample(string when);
        checks += 2;
        if ($isunknown(done)) begin
            unknown++;
            $display("unknown: done is %b %s", done, when);
        end
        if ($isunknown(pass)) begin
            unknown++;
            $display("unknown: pass is %b %s", pass, when);
        end
    endtask

    task automatic hold(string when);
        repeat (CYCLES) begin
            @(negedge clk);
            sample(when);
        end
    endtask

    initial begin
        // nothing known before the first reset
        {rst_n, test_en, dout3, dout2, dout1} = 'x;
        @(negedge clk);
        rst_n = 1'b0;
        #1 sample("as reset falls with every input at X");
        hold("in reset with every input at X");

        // known inputs during reset, test_en both ways
        {test_en, dout3, dout2, dout1} = 4'b0000;
        hold("in reset with test_en low");
        {test_en, dout3, dout2, dout1} = 4'b1101;
        hold("in reset with test_en high");

        // release with test_en low, then count a few bits
        test_en = 1'b0;
        rst_n = 1'b1;
        hold("after reset with test_en low");
        test_en = 1'b1;
        for (int k = 0; k < CYCLES; k++) begin
            {dout3, dout2, dout1} = 3'(k);
            @(negedge clk);
            sample("after reset while counting");
        end

        // reset again in the middle of a count
        rst_n = 1'b0;
        #1 sample("as reset falls in a count");
        {test_en, dout3, dout2, dout1} = 'x;
        hold("in reset after a count, inputs at X");
        {test_en, dout3, dout2, dout1} = 4'b0000;
        rst_n = 1'b1;
        hold("after the second reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
