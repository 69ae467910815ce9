`timescale 1ns / 1ps

// Writes one line a cycle, "dout3 dout2 dout1" as three characters (+out=FILE), for +bits cycles
// after reset. +force_code=N holds the code at N through the force pins.
module kimzo_map_streams;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic d_force_en = 1'b0;
    logic d_force1 = 1'b0;
    logic d_force0 = 1'b0;
    logic dout1, dout2, dout3;

    kimzo_map dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        string path;
        int bits;
        int forced;
        int fd;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "kimzo_map_streams: give +out=FILE");
        if (!$value$plusargs("bits=%d", bits)) $fatal(1, "kimzo_map_streams: give +bits=N");
        if ($value$plusargs("force_code=%d", forced)) begin
            if (forced < 0 || forced > 3) $fatal(1, "kimzo_map_streams: force_code %0d is no code", forced);
            {d_force1, d_force0} = forced[1:0];
            d_force_en = 1'b1;
        end
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "kimzo_map_streams: cannot write %s", path);

        // reset over two rising edges, released in ph2
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // bits launched by each rising edge
        repeat (bits) begin
            @(posedge clk);
            #1;
            $fwrite(fd, "%b%b%b\n", dout3, dout2, dout1);
        end
        $fclose(fd);
        $finish;
    end

endmodule
