// Self-checking testbench of the test sequencer driving the real-number DAC model, read out as a tester would.
`timescale 1ns/1ps

module sequence_tb;

    // SEQUENCE
    localparam int RAMP_CODES = 256;
    localparam int CARRIES = 7;
    localparam int DWELL = 16;
    localparam int SEQUENCE_CLOCKS = RAMP_CODES + 2 * CARRIES * DWELL;
    localparam int TAIL_CLOCKS = 40;
    localparam int RESTART_CLOCKS = 40;
    localparam real PERIOD = 10.0;
    localparam real SAMPLE_LEAD = 0.5;          // ns before the next rising edge

    // MODEL
    // The unary cells are set off nominal by a known number of units each, so that every major carry has
    // its own DNL with a sign and size for the read-out to find.
    localparam real UNIT = 3.90625e-6;
    localparam real LOAD = 400.0;
    localparam real SUPPLY = 1.8;
    localparam real ERROR_1 = 0.5;              // units
    localparam real ERROR_2 = -0.4;
    localparam real ERROR_3 = 0.3;
    localparam real ERROR_4 = -0.6;
    localparam real ERROR_5 = 0.45;
    localparam real ERROR_6 = -0.3;
    localparam real ERROR_7 = 0.35;

    // TESTER
    // A converter two bits finer than the DAC. The tester adds a known dither of one converter step, spread
    // evenly over each 16 samples, so that a dwell's average resolves its level to 1/32 of a step and the
    // carry step to 1/64 LSB.
    localparam real CONVERTER_STEP = LOAD * UNIT / 4.0;
    localparam real READ_TOLERANCE = 0.02;          // LSB

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] seq;
    logic       done;
    real        outp, outn;

    vinca_testseq sequencer (.clk(clk), .rst_n(rst_n), .seq(seq), .done(done));

    vinca_dac_model #(
        .current_t1((32.0 + ERROR_1) * UNIT),
        .current_t2((32.0 + ERROR_2) * UNIT),
        .current_t3((32.0 + ERROR_3) * UNIT),
        .current_t4((32.0 + ERROR_4) * UNIT),
        .current_t5((32.0 + ERROR_5) * UNIT),
        .current_t6((32.0 + ERROR_6) * UNIT),
        .current_t7((32.0 + ERROR_7) * UNIT),
        .current_b0(1.0 * UNIT),
        .current_b1(2.0 * UNIT),
        .current_b2(4.0 * UNIT),
        .current_b3(8.0 * UNIT),
        .current_b4(16.0 * UNIT),
        .load_resistance(LOAD)
    ) dac (
        .d(seq), .clk(clk), .pd(1'b0), .test_en(1'b0), .dem_en(1'b0), .rst_n(1'b1), .done(),
        .iref(UNIT * 8.0), .outp(outp), .outn(outn), .vdda(SUPPLY), .vddd(SUPPLY), .vss(0.0)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("testmode: %s", message);
    endtask

    // EXPECTED CODES
    // Returns {done, seq} at the rising edge n counted from reset.
    function automatic logic [8:0] expected(input int n);
        int step, carry;
        if (n < RAMP_CODES) return {1'b0, 8'(n)};
        step = n - RAMP_CODES;
        if (step >= 2 * CARRIES * DWELL) return {1'b1, 8'd0};
        carry = step / (2 * DWELL) + 1;
        return {1'b0, 8'(32 * carry - 1 + (step % (2 * DWELL)) / DWELL)};
    endfunction

    function automatic real unary_current(input int k);
        case (k)
            1: return (32.0 + ERROR_1) * UNIT;
            2: return (32.0 + ERROR_2) * UNIT;
            3: return (32.0 + ERROR_3) * UNIT;
            4: return (32.0 + ERROR_4) * UNIT;
            5: return (32.0 + ERROR_5) * UNIT;
            6: return (32.0 + ERROR_6) * UNIT;
            default: return (32.0 + ERROR_7) * UNIT;
        endcase
    endfunction

    function automatic real steered(input int code);
        real sum = 0.0;
        for (int k = 1; k <= CARRIES; k++)
            if (code / 32 >= k) sum += unary_current(k);
        for (int i = 0; i < 5; i++)
            if (code[i]) sum += (2.0 ** i) * UNIT;
        return sum;
    endfunction

    function automatic real quantised(input real level);
        return SUPPLY - CONVERTER_STEP * $floor((SUPPLY - level) / CONVERTER_STEP + 0.5);
    endfunction

    function automatic real converted(input real level, input int n);
        return quantised(level + CONVERTER_STEP * ((n % DWELL + 0.5) / DWELL - 0.5));
    endfunction

    // EDGES OF SEQ
    // seq and done may move only on a falling edge or under reset, never near the capturing rising edge.
    realtime last_fall = -1.0;
    always @(negedge clk) last_fall = $realtime;
    always @(seq or done)
        if (rst_n && $realtime != last_fall && $realtime > 0)
            fail($sformatf("seq or done moved at %0.3f ns, away from a falling edge", $realtime));

    // TESTER CLOCK
    // One period: the code is checked as the rising edge captures it, and outp is converted just before
    // the next rising edge.
    real level [SEQUENCE_CLOCKS + TAIL_CLOCKS];
    real plain [SEQUENCE_CLOCKS + TAIL_CLOCKS];     // the same samples without dither

    task automatic clock_and_check(input int n, input bit read);
        logic [8:0] want, outputs;
        want = expected(n);

        // Icarus 13 reports a concatenation of known bits as unknown, so the bits are gathered first.
        outputs = {done, seq};
        if ($isunknown(outputs))
            fail($sformatf("edge %0d: unknown output done=%b seq=%b", n, done, seq));
        else if (outputs !== want)
            fail($sformatf("edge %0d: done=%b seq=%0d, expected done=%b seq=%0d", n, done, seq, want[8], want[7:0]));
        clk = 1'b1;
        #(PERIOD / 2.0);
        clk = 1'b0;
        #(PERIOD / 2.0 - SAMPLE_LEAD);
        if (read) begin
            level[n] = converted(outp, n);
            plain[n] = quantised(outp);
        end
        #(SAMPLE_LEAD);
    endtask

    // READ-OUT
    real lsb_read, lsb_model, low_side, high_side, dnl_read, dnl_model;
    real lsb_plain, low_plain, high_plain, dnl_plain, plain_error = 0.0;

    task automatic read_out();
        // every ramp code as converted, against the model's cell currents
        for (int n = 0; n < RAMP_CODES; n++)
            if ($abs(level[n] - (SUPPLY - LOAD * steered(n))) > CONVERTER_STEP + 1e-9)
                fail($sformatf("ramp code %0d read %0.6f V", n, level[n]));

        // DNL of each major carry from the dwell averages, as the tester takes it
        // The ramp ends are single dithered samples, which is why 0.02 LSB is allowed rather than 1/64.
        lsb_read = (level[0] - level[RAMP_CODES - 1]) / 255.0;
        lsb_plain = (plain[0] - plain[RAMP_CODES - 1]) / 255.0;
        lsb_model = steered(255) / 255.0;
        for (int k = 1; k <= CARRIES; k++) begin
            low_side = 0.0;
            high_side = 0.0;
            low_plain = 0.0;
            high_plain = 0.0;
            for (int j = 0; j < DWELL; j++) begin
                low_side += level[RAMP_CODES + 2 * DWELL * (k - 1) + j];
                high_side += level[RAMP_CODES + 2 * DWELL * (k - 1) + DWELL + j];
                low_plain += plain[RAMP_CODES + 2 * DWELL * (k - 1) + j];
                high_plain += plain[RAMP_CODES + 2 * DWELL * (k - 1) + DWELL + j];
            end
            low_side /= DWELL;
            high_side /= DWELL;
            dnl_read = (low_side - high_side) / lsb_read - 1.0;
            dnl_plain = (low_plain - high_plain) / DWELL / lsb_plain - 1.0;
            dnl_model = (steered(32 * k) - steered(32 * k - 1)) / lsb_model - 1.0;
            $display("testmode: carry %0d to %0d, DNL read %0.3f LSB, without dither %0.3f LSB, model %0.3f LSB",
                     32 * k - 1, 32 * k, dnl_read, dnl_plain, dnl_model);
            if ($abs(dnl_plain - dnl_model) > plain_error) plain_error = $abs(dnl_plain - dnl_model);
            if ($abs(dnl_read - dnl_model) > READ_TOLERANCE)
                fail($sformatf("carry %0d: DNL read %0.3f LSB against %0.3f LSB", k, dnl_read, dnl_model));
        end
    endtask

    // RUN
    initial begin
        #2 rst_n = 1'b0;
        #1;
        if ({done, seq} !== 9'd0) fail($sformatf("after reset done=%b seq=%b", done, seq));
        #2 rst_n = 1'b1;
        #5;

        for (int n = 0; n < SEQUENCE_CLOCKS + TAIL_CLOCKS; n++) clock_and_check(n, 1'b1);
        read_out();

        // reset from the finished state with the clock running, asserted while the clock is high
        clk = 1'b1;
        #2 rst_n = 1'b0;
        #1;
        if ({done, seq} !== 9'd0) fail($sformatf("reset after the sequence: done=%b seq=%b", done, seq));
        #2 clk = 1'b0;
        repeat (3) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            if ({done, seq} !== 9'd0) fail($sformatf("clocked under reset: done=%b seq=%b", done, seq));
        end
        #2 rst_n = 1'b1;
        #3;
        for (int n = 0; n < RESTART_CLOCKS; n++) clock_and_check(n, 1'b0);

        $display("testmode: %0d tester clocks checked", SEQUENCE_CLOCKS + TAIL_CLOCKS + RESTART_CLOCKS);
        // Printed, not judged: the read-out error of a converter two bits finer with no dither.
        $display("undithered_error_lsb = %0.4f", plain_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
