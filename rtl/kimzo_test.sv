`timescale 1ns / 1ps

`include "kimzo_test_windows.svh"

module kimzo_test #(
    parameter int unsigned ONES_MIN = `KIMZO_TEST_ONES_MIN,
    parameter int unsigned ONES_MAX = `KIMZO_TEST_ONES_MAX,
    parameter int unsigned TRANSITIONS_MIN = `KIMZO_TEST_TRANSITIONS_MIN,
    parameter int unsigned TRANSITIONS_MAX = `KIMZO_TEST_TRANSITIONS_MAX,
    parameter int unsigned RUN_MIN = `KIMZO_TEST_RUN_MIN,
    parameter int unsigned RUN_MAX = `KIMZO_TEST_RUN_MAX,
    parameter int unsigned DIFFER_MIN = `KIMZO_TEST_DIFFER_MIN
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic dout1,
    input  logic dout2,
    input  logic dout3,
    output logic done,
    output logic pass
);

    localparam int unsigned BITS = 20000;
    localparam int COUNT_WIDTH = $clog2(BITS + 1);

    // a run counter stops one above the window, which is all the verdict needs
    localparam int RUN_WIDTH = $clog2(RUN_MAX + 2);
    localparam logic [RUN_WIDTH-1:0] RUN_FULL = RUN_WIDTH'(RUN_MAX + 1);

    localparam logic [COUNT_WIDTH-1:0] LAST = COUNT_WIDTH'(BITS);
    localparam logic [COUNT_WIDTH-1:0] ONES_LOW = COUNT_WIDTH'(ONES_MIN);
    localparam logic [COUNT_WIDTH-1:0] ONES_HIGH = COUNT_WIDTH'(ONES_MAX);
    localparam logic [COUNT_WIDTH-1:0] TRANSITIONS_LOW = COUNT_WIDTH'(TRANSITIONS_MIN);
    localparam logic [COUNT_WIDTH-1:0] TRANSITIONS_HIGH = COUNT_WIDTH'(TRANSITIONS_MAX);
    localparam logic [COUNT_WIDTH-1:0] DIFFER_LOW = COUNT_WIDTH'(DIFFER_MIN);
    localparam logic [RUN_WIDTH-1:0] RUN_LOW = RUN_WIDTH'(RUN_MIN);
    localparam logic [RUN_WIDTH-1:0] RUN_HIGH = RUN_WIDTH'(RUN_MAX);

    logic [2:0] bits;
    logic [2:0] previous;
    logic [2:0] differs;
    logic [COUNT_WIDTH-1:0] bit_count;
    logic counting;
    logic first;
    logic [2:0] stream_ok;
    logic [2:0] pair_ok;

    assign bits = {dout3, dout2, dout1};
    assign differs = {dout2 ^ dout3, dout1 ^ dout3, dout1 ^ dout2};
    assign counting = test_en && bit_count != LAST;
    assign first = bit_count == '0;

    // bit count, cleared while test_en is low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_count <= '0;
            previous <= '0;
        end else if (!test_en) begin
            bit_count <= '0;
        end else if (counting) begin
            bit_count <= bit_count + 1'b1;
            previous <= bits;
        end
    end

    // ones, transitions and runs of each stream, loaded by its first bit
    for (genvar stream = 0; stream < 3; stream++) begin : streams
        logic [COUNT_WIDTH-1:0] ones;
        logic [COUNT_WIDTH-1:0] transitions;
        logic [RUN_WIDTH-1:0] run;
        logic [RUN_WIDTH-1:0] longest;
        logic changed;
        logic [RUN_WIDTH-1:0] run_next;

        assign changed = !first && bits[stream] != previous[stream];

        always_comb begin
            if (first || changed) run_next = RUN_WIDTH'(1);
            else if (run == RUN_FULL) run_next = run;
            else run_next = run + 1'b1;
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                ones <= '0;
                transitions <= '0;
                run <= '0;
                longest <= '0;
            end else if (counting) begin
                ones <= (first ? '0 : ones) + COUNT_WIDTH'(bits[stream]);
                transitions <= (first ? '0 : transitions) + COUNT_WIDTH'(changed);
                run <= run_next;
                if (first || run_next > longest) longest <= run_next;
            end
        end

        assign stream_ok[stream] = ones >= ONES_LOW && ones <= ONES_HIGH
                                   && transitions >= TRANSITIONS_LOW
                                   && transitions <= TRANSITIONS_HIGH
                                   && longest >= RUN_LOW && longest <= RUN_HIGH;
    end

    // bits where two streams differ: dout1 and dout2, dout1 and dout3, dout2 and dout3
    for (genvar pair = 0; pair < 3; pair++) begin : pairs
        logic [COUNT_WIDTH-1:0] differ;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) differ <= '0;
            else if (counting) differ <= (first ? '0 : differ) + COUNT_WIDTH'(differs[pair]);
        end

        assign pair_ok[pair] = differ >= DIFFER_LOW;
    end

    // verdict, one cycle after the last bit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (!test_en) begin
            done <= 1'b0;
            pass <= 1'b0;
        end else if (bit_count == LAST) begin
            done <= 1'b1;
            pass <= &stream_ok && &pair_ok;
        end
    end

endmodule
