`timescale 1ns / 1ps

// One step of the map for each line "x code s" of +in=FILE (x in microamps, s = 1 or -1),
// written as the next x to +out=FILE.
module kimzo_map_step;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic dout1, dout2, dout3;

    kimzo_map dut (.clk, .rst_n, .d_force_en(1'b0), .d_force1(1'b0), .d_force0(1'b0),
                   .dout1, .dout2, .dout3);

    initial begin
        string in_path;
        string out_path;
        int fd_in;
        int fd_out;
        int count;
        int lines;
        int code;
        int s;
        real x;
        if (!$value$plusargs("in=%s", in_path)) $fatal(1, "kimzo_map_step: give +in=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "kimzo_map_step: give +out=FILE");
        fd_in = $fopen(in_path, "r");
        if (fd_in == 0) $fatal(1, "kimzo_map_step: cannot open %s", in_path);
        fd_out = $fopen(out_path, "w");
        if (fd_out == 0) $fatal(1, "kimzo_map_step: cannot write %s", out_path);

        // parameters are read at time 0
        #1;
        lines = 0;
        while (!$feof(fd_in)) begin
            count = $fscanf(fd_in, "%f %d %d\n", x, code, s);
            if (count == -1) break;
            if (count != 3 || code < 0 || code > 3 || (s != 1 && s != -1))
                $fatal(1, "kimzo_map_step: unreadable line %0d of %s", lines + 1, in_path);
            $fwrite(fd_out, "%.9g\n", dut.next_x(x, code, s));
            lines++;
        end
        $fclose(fd_in);
        $fclose(fd_out);
        if (lines == 0) $fatal(1, "kimzo_map_step: %s has no steps", in_path);
        $finish;
    end

endmodule
