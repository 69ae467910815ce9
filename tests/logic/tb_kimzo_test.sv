`timescale 1ns / 1ps

// Runs every case of +cases=FILE (lines "name verdict path", verdict pass or fail) through
// kimzo_test and prints "case NAME ..." for each, "miss: NAME ..." for each failed check, then
// "cases = N" and "failures = N".
module tb_kimzo_test;

    localparam int BITS = 20000;
    localparam int ABORTED_BITS = 1000;
    localparam int DONE_LATENCY = 1;
    localparam int HOLD_CYCLES = 8;

    logic clk;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic dout1 = 1'b0;
    logic dout2 = 1'b0;
    logic dout3 = 1'b0;
    logic done;
    logic pass;

    logic [2:0] stream [BITS];
    int failures = 0;
    int cases = 0;

    kimzo_test dut (.*);

    initial begin
        clk = 1'b0;
        forever #50 clk = ~clk;
    end

    task automatic miss(string name, string what);
        failures++;
        $display("miss: %s %s", name, what);
    endtask

    // inputs change on the falling edge and outputs are read there, half a period from the
    // rising edge that samples and updates
    task automatic drive(logic [2:0] bits);
        @(negedge clk);
        {dout3, dout2, dout1} = bits;
    endtask

    task automatic run_case(string name, string path, logic expected);
        int latency;
        int early;
        int pass_before_done;
        logic verdict;

        for (int k = 0; k < BITS; k++) stream[k] = 3'bxxx;
        $readmemb(path, stream);
        cases++;
        early = 0;
        pass_before_done = 0;

        // reset
        @(negedge clk);
        rst_n = 1'b0;
        test_en = 1'b0;
        {dout3, dout2, dout1} = 3'b000;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // a count of ones left unfinished, which the next rising test_en must discard
        test_en = 1'b1;
        repeat (ABORTED_BITS) begin
            drive(3'b111);
            if (done) early++;
            if (pass && !done) pass_before_done++;
        end
        @(negedge clk);
        test_en = 1'b0;
        @(negedge clk);
        if (done || pass) miss(name, "done or pass high with test_en low");

        // the case, one bit a cycle from the first rising edge with test_en high
        test_en = 1'b1;
        for (int k = 0; k < BITS; k++) begin
            {dout3, dout2, dout1} = stream[k];
            @(negedge clk);
            if (done) early++;
            if (pass && !done) pass_before_done++;
        end

        // done rises exactly DONE_LATENCY rising edges after the one that samples the last bit,
        // and the bits in between must not count
        {dout3, dout2, dout1} = 3'b111;
        latency = 0;
        while (!done && latency < DONE_LATENCY) begin
            @(negedge clk);
            latency++;
            if (pass && !done) pass_before_done++;
        end
        verdict = pass;
        if (early > 0) miss(name, $sformatf("done high before its cycle (%0d cycles)", early));
        if (pass_before_done > 0)
            miss(name, $sformatf("pass high without done (%0d cycles)", pass_before_done));
        if (!done) miss(name, $sformatf("no done %0d cycles after the last bit", DONE_LATENCY));
        else if (verdict !== expected)
            miss(name, $sformatf("pass = %b, expected %b", verdict, expected));

        // done and pass hold until test_en falls
        repeat (HOLD_CYCLES) begin
            {dout3, dout2, dout1} = ~{dout3, dout2, dout1};
            @(negedge clk);
            if (!done || pass !== verdict) begin
                miss(name, "done or pass moved while test_en stayed high");
                break;
            end
        end
        test_en = 1'b0;
        @(negedge clk);
        if (done || pass) miss(name, "done or pass still high after test_en fell");

        $display("case %s pass %b expected %b", name, verdict, expected);
    endtask

    initial begin
        string list;
        string name;
        string verdict;
        string path;
        int fd;
        int fields;

        if (!$value$plusargs("cases=%s", list)) $fatal(1, "tb_kimzo_test: give +cases=FILE");
        fd = $fopen(list, "r");
        if (fd == 0) $fatal(1, "tb_kimzo_test: cannot open %s", list);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %s %s\n", name, verdict, path);
            if (fields <= 0) break;
            if (fields != 3 || (verdict != "pass" && verdict != "fail"))
                $fatal(1, "tb_kimzo_test: unreadable case line in %s", list);
            run_case(name, path, verdict == "pass");
        end
        $fclose(fd);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
