// Reset test of trim_sar: no output may stay unknown after reset

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    logic       clk;
    logic       rst_n;
    logic       enable;
    logic       comp;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    trim_sar dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .comp   (comp),
        .code   (code),
        .strobe (strobe),
        .done   (done)
    );

    int unknown_outputs = 0;
    int samples = 0;

    task automatic count_unknown(input string where);
        logic [7:0] outputs;
        outputs = {code, strobe, done};
        samples++;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", bit_index, where);
            end
    endtask

    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
    endtask

    initial begin
        // Power-up with every input unknown
        {clk, rst_n, enable, comp} = 4'bxxxx;
        #20;
        rst_n = 1'b0;
        #5;
        count_unknown("in reset, inputs at X");
        clk = 1'b1;
        #50;
        count_unknown("in reset, inputs at X, clk high");

        // Inputs at every 0/1 combination while in reset
        for (int pattern = 0; pattern < 8; pattern++) begin
            {clk, enable, comp} = pattern[2:0];
            #25;
            count_unknown($sformatf("in reset, clk enable comp = %03b", pattern[2:0]));
        end

        // Release with clean inputs and clock
        {clk, enable, comp} = 3'b000;
        #20;
        rst_n = 1'b1;
        #5;
        count_unknown("at release");
        clock_cycles(4);
        count_unknown("four cycles after release");

        // A search with comp unknown must still leave known outputs
        // after a second reset.
        comp = 1'bx;
        enable = 1'b1;
        clock_cycles(6);
        #13 rst_n = 1'b0;
        #5;
        count_unknown("reset during a search with comp at X");
        comp = 1'b0;
        enable = 1'b0;
        #20 rst_n = 1'b1;
        clock_cycles(4);
        count_unknown("after the second release");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
