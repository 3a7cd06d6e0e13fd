// Bias trim SAR.
// A rising edge of enable, passed through a two-flop synchroniser, starts a
// six-step binary search from the MSB, one decision per clk cycle. Each trial
// bit is set on a rising edge, the StrongARM latch is strobed during the low
// half of clk that follows, and its held result is sampled on the next rising
// edge (comp = 1 keeps the bit). After the sixth decision done is raised, strobe
// stays low and the code holds until reset or the next rising edge of enable.

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       comp,
    output logic [5:0] code,
    output logic       strobe,
    output logic       done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       start;
    logic       busy;
    logic [5:0] trial;

    // enable synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    assign start = enable_sync & ~enable_last;

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= MID_SCALE;
            trial <= 6'b000000;
            busy  <= 1'b0;
            done  <= 1'b0;
        end else if (start) begin
            code  <= MID_SCALE;
            trial <= MID_SCALE;
            busy  <= 1'b1;
            done  <= 1'b0;
        end else if (busy) begin
            code  <= (comp ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // latch clock
    // busy changes just after a rising edge, while ~clk is already low, so the
    // AND cannot glitch.
    assign strobe = ~clk & busy;

endmodule
