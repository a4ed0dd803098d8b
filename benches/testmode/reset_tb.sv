// Reset testbench of the test sequencer: no output bit may be unknown once rst_n has been asserted.
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 10.0;
    localparam int SEQUENCE_CLOCKS = 480;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] seq;
    logic       done;

    vinca_testseq sequencer (.clk(clk), .rst_n(rst_n), .seq(seq), .done(done));

    int unknown_outputs = 0;
    int checks = 0;

    // Each bit is compared on its own, because Icarus 13 misreads $isunknown of a concatenation.
    task automatic check(input string when);
        logic [8:0] outputs;
        outputs = {done, seq};
        checks++;
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                if (i == 8) $display("testmode: %s: done is %b at %0.3f ns", when, outputs[i], $realtime);
                else $display("testmode: %s: seq[%0d] is %b at %0.3f ns", when, i, outputs[i], $realtime);
            end
    endtask

    task automatic run_clocks(input int count, input string when);
        repeat (count) begin
            clk = 1'b1;
            #1 check(when);
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
            #1 check(when);
            #(PERIOD / 2.0 - 1.0);
        end
    endtask

    initial begin
        // power-up with the clock stopped low, then reset with no edge at all
        #3 rst_n = 1'b0;
        #1 check("reset, clock stopped low");
        #5 check("reset held, clock stopped low");

        // clock running under reset, released while the clock is low
        run_clocks(4, "reset, clock running");
        #2 rst_n = 1'b1;
        run_clocks(20, "ramp after the first reset");

        // reset asserted while the clock is high, then while it is low, clock running
        #(PERIOD / 2.0) clk = 1'b1;
        #2 rst_n = 1'b0;
        #0.5 check("reset asserted with the clock high");
        #(PERIOD / 2.0 - 2.5) clk = 1'b0;
        run_clocks(3, "reset, clock running");
        #2 rst_n = 1'b1;
        run_clocks(10, "ramp after a reset");
        #2 rst_n = 1'b0;
        #0.5 check("reset asserted with the clock low");
        run_clocks(2, "reset, clock running");
        #1 rst_n = 1'b1;

        // the whole sequence, then reset with the clock stopped high
        run_clocks(SEQUENCE_CLOCKS + 10, "sequence after a reset");
        #(PERIOD / 2.0) clk = 1'b1;
        #3 rst_n = 1'b0;
        #0.5 check("reset from done, clock stopped high");
        #20 check("reset held, clock stopped high");
        rst_n = 1'b1;
        #20 check("released, clock stopped high");

        // the clock stops low in the middle of the ramp, and reset comes with no edge after it
        clk = 1'b0;
        run_clocks(37, "ramp after release");
        #4 rst_n = 1'b0;
        #0.5 check("reset in the ramp, clock stopped low");
        #4 rst_n = 1'b1;
        #20 check("released, clock stopped low");

        $display("testmode: %0d reset checks of 9 output bits", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
