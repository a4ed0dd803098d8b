// Test sequencer: a code ramp, then a dwell on both sides of every major carry.
`timescale 1ns/1ps

module vinca_testseq (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] seq,
    output logic       done
);

    logic [8:0] step;           // tester clocks since reset, held from 480 on in bits 8:5
    logic [8:0] next_step;
    logic [7:0] next_seq;
    logic       finished, finishing;

    // NEXT CODE
    // Past the ramp, bits 7:5 of the step count the carry less one and bit 4 picks its side, so steps 256 to
    // 479 give 16 clocks of 32k - 1 and then 16 of 32k for k = 1 to 7. Bits 8:5 are all high only from 480 on,
    // where they hold while bits 4:0 run on, so seq stays 0 and done stays high with no enable on the registers.
    assign finished  = step[8] & (&step[7:5]);
    assign next_step = finished ? {step[8:5], step[4:0] + 5'd1} : step + 9'd1;
    assign finishing = next_step[8] & (&next_step[7:5]);

    assign next_seq = !next_step[8] ? next_step[7:0]
                    : finishing     ? 8'd0
                    : next_step[4]  ? {next_step[7:5] + 3'd1, 5'd0}
                    :                 {next_step[7:5], 5'h1f};

    // REGISTERS
    // Every register moves on the falling edge, so seq is steady at the rising edge where the drivers capture
    // it. seq has registers of its own that nothing inside reads, which keeps its clock-to-output delay short,
    // because it has only the low phase less the decoder's 3 ns.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
            seq  <= '0;
            done <= 1'b0;
        end else begin
            step <= next_step;
            seq  <= next_seq;
            done <= finishing;
        end
    end

endmodule
