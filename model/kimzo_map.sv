`timescale 1ns / 1ps

// Currents are in microamps. Parameters come from a file of "name value" lines (+params=FILE),
// written by the model bench from block runs at one corner.
module kimzo_map (
    input  logic clk,
    input  logic rst_n,
    input  logic d_force_en,
    input  logic d_force1,
    input  logic d_force0,
    output logic dout1,
    output logic dout2,
    output logic dout3
);

    // slope for positive and negative X, and the held output at zero input, for each code
    real b_pos [4];
    real b_neg [4];
    real delta [4];

    // steering for s = +1 and s = -1
    real a_pos;
    real a_neg;

    // held current per volt of supply away from the corner's, and that distance
    real supply_sens;
    real vdd_shift;

    // decision threshold, and an offset added to the map, both in % of A
    real comp_offset_pct;
    real map_offset_pct;

    // a cell holds no more than its bias current J
    real x_limit;

    real seed [3];
    real x [3];
    logic [1:0] code_reg;
    logic [1:0] code;

    function automatic real a_mean();
        return 0.5 * (a_pos + a_neg);
    endfunction

    // X(n+1) = B(D)·X(n) − A·s(n) + δ(D)
    function automatic real next_x(real x_now, int code_now, int s);
        real b;
        real a;
        real x_next;
        b = (x_now >= 0.0) ? b_pos[code_now] : b_neg[code_now];
        a = (s > 0) ? a_pos : a_neg;
        x_next = b * x_now - a * s + delta[code_now] + supply_sens * vdd_shift
                 + 0.01 * map_offset_pct * a_mean();
        if (x_next > x_limit) x_next = x_limit;
        if (x_next < -x_limit) x_next = -x_limit;
        return x_next;
    endfunction

    // the comparator's offset acts on the decision only
    function automatic logic decide(real x_now);
        return x_now > 0.01 * comp_offset_pct * a_mean();
    endfunction

    function automatic logic [1:0] normalize(logic b1, logic b2, logic b3);
        logic d1;
        d1 = (b1 & b2) | (b2 & b3) | (b1 & b3);
        return {d1, b1 ^ b3 ^ d1};
    endfunction

    // parameter file
    function automatic bit set_param(string name, real value);
        for (int d = 0; d < 4; d++) begin
            if (name == $sformatf("b_pos%0d", d)) begin b_pos[d] = value; return 1; end
            if (name == $sformatf("b_neg%0d", d)) begin b_neg[d] = value; return 1; end
            if (name == $sformatf("delta%0d", d)) begin delta[d] = value; return 1; end
        end
        if (name == "a_pos") a_pos = value;
        else if (name == "a_neg") a_neg = value;
        else if (name == "supply_sens") supply_sens = value;
        else if (name == "x_limit") x_limit = value;
        else return 0;
        return 1;
    endfunction

    task automatic read_params(string path);
        int fd;
        int count;
        string name;
        real value;
        string line;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "kimzo_map: cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "kimzo_map: unreadable line in %s: %s", path, line);
            if (!set_param(name, value))
                $fatal(1, "kimzo_map: unknown parameter %s in %s", name, path);
        end
        $fclose(fd);
    endtask

    initial begin
        string path;
        for (int d = 0; d < 4; d++) begin
            b_pos[d] = 1.2 + 0.2 * d;
            b_neg[d] = 1.2 + 0.2 * d;
            delta[d] = 0.0;
        end
        a_pos = 10.0;
        a_neg = 10.0;
        supply_sens = 0.0;
        vdd_shift = 0.0;
        comp_offset_pct = 0.0;
        map_offset_pct = 0.0;
        x_limit = 40.0;
        if ($value$plusargs("params=%s", path)) read_params(path);
        void'($value$plusargs("vdd_shift=%f", vdd_shift));
        void'($value$plusargs("comp_offset_pct=%f", comp_offset_pct));
        void'($value$plusargs("map_offset_pct=%f", map_offset_pct));
        seed[0] = 0.25 * a_pos;
        seed[1] = -0.5 * a_neg;
        seed[2] = 0.75 * a_pos;
    end

    // force muxes after the code registers
    assign code = d_force_en ? {d_force1, d_force0} : code_reg;

    // decision and update on the rising edge, with the code of the previous cycle's bits
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 3; k++) x[k] <= seed[k];
            {dout3, dout2, dout1} <= 3'b000;
        end else begin
            logic [2:0] bits;
            for (int k = 0; k < 3; k++) begin
                bits[k] = decide(x[k]);
                x[k] <= next_x(x[k], code, bits[k] ? 1 : -1);
            end
            {dout3, dout2, dout1} <= bits;
        end
    end

    // code registers on the falling edge
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) code_reg <= 2'b00;
        else code_reg <= normalize(dout1, dout2, dout3);
    end

endmodule
