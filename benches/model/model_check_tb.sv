// Self-checking testbench of vinca_dac_model against the transistor figures of the macro.
`timescale 1ns/1ps

module model_check_tb #(
    // Load, delay and time constants as the model bench fits them at tt_027C_1v80
    parameter real LOAD = 400.15,
    parameter real DELAY = 0.685,
    parameter real TAU_ON = 0.490,
    parameter real TAU_OFF = 0.530
);

    // MODEL
    // The unary cells are set off nominal by a different power of two of 0.01 units each, so that every
    // set of cells gives its own level and a slipped rotation shows.
    localparam real UNIT = 3.90625e-6;
    localparam real REFERENCE = 31.25e-6;
    localparam real SUPPLY = 1.8;
    localparam real PERIOD = 10.0;
    localparam real CODE_AFTER_EDGE = 2.0;
    localparam real SAMPLE_LEAD = 0.5;          // ns before the next rising edge

    // TRANSISTOR FIGURES
    // The step through the drawn driver row at tt_027C_1v80 (step deck of the model bench, CI run of 1d7ff2c):
    // 10-90% time constants and 50% points after the clock edge, of the output that the cells turn onto and
    // of the one that they leave. The wake into mid-scale after 10 us of power-down at tt_027C_1v80 (wake
    // bench, same run). At ff_085C_1v98 (make retention on b1d338b) the wake stays within 200 ns up to the
    // 3 ms retention and is 823 ns after a hold of 10 s, where the held lines have reached their end state.
    // All are taken from the falling edge of pd.
    localparam real STEP_TAU_ON = 0.490;
    localparam real STEP_TAU_OFF = 0.530;
    localparam real STEP_HALF_ON = 1.013;
    localparam real STEP_HALF_OFF = 1.072;
    localparam real WAKE = 16.82;
    localparam real COLD_WAKE = 823.0;
    localparam real HELD_WAKE_LIMIT = 200.0;
    localparam real RETENTION = 3.0e6;
    localparam real END_STATE_HOLD = 1.0e10;
    localparam real TOLERANCE = 0.05;           // of each transistor figure
    localparam real LEVEL_TOLERANCE = 1e-6;     // V, the rest of a full-scale step after 9.5 ns is 0.04 uV

    // SEQUENCE
    localparam int RAMP_CODES = 256;
    localparam int CARRIES = 7;
    localparam int DWELL = 16;
    localparam int SEQUENCE_CLOCKS = RAMP_CODES + 2 * CARRIES * DWELL;

    logic       clk = 1'b0;
    logic [7:0] d = 8'd0;
    logic       pd = 1'b0;
    logic       test_en = 1'b0;
    logic       dem_en = 1'b0;
    logic       rst_n = 1'b1;
    logic       done;
    real        iref = REFERENCE;
    real        outp, outn;

    vinca_dac_model #(
        .current_t1((32.0 + 0.01) * UNIT),
        .current_t2((32.0 + 0.02) * UNIT),
        .current_t3((32.0 + 0.04) * UNIT),
        .current_t4((32.0 + 0.08) * UNIT),
        .current_t5((32.0 + 0.16) * UNIT),
        .current_t6((32.0 + 0.32) * UNIT),
        .current_t7((32.0 + 0.64) * UNIT),
        .current_b0(1.0 * UNIT),
        .current_b1(2.0 * UNIT),
        .current_b2(4.0 * UNIT),
        .current_b3(8.0 * UNIT),
        .current_b4(16.0 * UNIT),
        .reference(REFERENCE),
        .load_resistance(LOAD),
        .delay(DELAY),
        .time_constant_on(TAU_ON),
        .time_constant_off(TAU_OFF),
        .time_step(0.002)
    ) dut (
        .d(d), .clk(clk), .pd(pd), .test_en(test_en), .dem_en(dem_en), .rst_n(rst_n), .done(done),
        .iref(iref), .outp(outp), .outn(outn), .vdda(SUPPLY), .vddd(SUPPLY), .vss(0.0)
    );

    int errors = 0;

    task automatic fail(input string message);
        errors++;
        if (errors <= 30) $display("model_check: %s", message);
    endtask

    task automatic against_figure(input string name, input real value, input real figure);
        $display("measured %s %0.4f against %0.4f", name, value, figure);
        if (!($abs(value - figure) <= TOLERANCE * $abs(figure)))
            fail($sformatf("%s %0.4f ns against the transistor's %0.4f ns", name, value, figure));
    endtask

    // EXPECTED LEVELS
    function automatic real unary_current(input int k);
        return (32.0 + 0.01 * (2.0 ** (k - 1))) * UNIT;
    endfunction

    // Current into outp of unary cells (bit k-1 for cell k) and binary bits, at the nominal reference.
    function automatic real steered(input logic [7:1] unary, input logic [4:0] binary);
        real sum = 0.0;
        for (int k = 1; k <= 7; k++)
            if (unary[k]) sum += unary_current(k);
        for (int j = 0; j < 5; j++)
            if (binary[j]) sum += (2.0 ** j) * UNIT;
        return sum;
    endfunction

    function automatic real total();
        return steered(7'h7f, 5'h1f);
    endfunction

    function automatic logic [7:1] thermometer(input logic [7:0] code);
        logic [7:1] cells;
        for (int k = 1; k <= 7; k++) cells[k] = code[7:5] >= k;
        return cells;
    endfunction

    // Rotation as specified: cell k is on when ((k - 1) - pointer) mod 7 is below the count, and the
    // pointer then moves on by the count.
    int pointer = 0;

    function automatic logic [7:1] rotated(input logic [7:0] code, input int start);
        logic [7:1] cells;
        for (int k = 1; k <= 7; k++) cells[k] = ((k - 1 - start + 7) % 7) < code[7:5];
        return cells;
    endfunction

    function automatic logic [8:0] expected_sequence(input int n);
        int step, carry;
        if (n < RAMP_CODES) return {1'b0, 8'(n)};
        step = n - RAMP_CODES;
        if (step >= 2 * CARRIES * DWELL) return {1'b1, 8'd0};
        carry = step / (2 * DWELL) + 1;
        return {1'b0, 8'(32 * carry - 1 + (step % (2 * DWELL)) / DWELL)};
    endfunction

    // CLOCK
    // One period from a rising edge. The code of d changes 2 ns after the edge, and both outputs are read
    // 0.5 ns before the next one, where they hold the code captured at this edge.
    real sample_p, sample_n;

    task automatic cycle(input logic [7:0] next_code);
        clk = 1'b1;
        #(CODE_AFTER_EDGE) d = next_code;
        #(PERIOD / 2.0 - CODE_AFTER_EDGE) clk = 1'b0;
        #(PERIOD / 2.0 - SAMPLE_LEAD);
        sample_p = outp;
        sample_n = outn;
        #(SAMPLE_LEAD);
    endtask

    task automatic check_level(input string where, input logic [7:1] unary, input logic [4:0] binary,
                               input real scale);
        real want_p, want_n;
        want_p = SUPPLY - LOAD * scale * steered(unary, binary);
        want_n = SUPPLY - LOAD * scale * (total() - steered(unary, binary));
        if ($abs(sample_p - want_p) > LEVEL_TOLERANCE || $abs(sample_n - want_n) > LEVEL_TOLERANCE)
            fail($sformatf("%s: outp %0.6f outn %0.6f V, expected %0.6f and %0.6f V (cells %b, bits %b)",
                           where, sample_p, sample_n, want_p, want_n, unary, binary));
    endtask

    // STEP TIMING
    // Polls both outputs every picosecond after a rising edge and interpolates their 10, 50 and 90% points.
    real crossing_time [2][3];

    task automatic watch_step(input real start_p, input real final_p, input real start_n, input real final_n);
        real previous [2], present [2], start [2], target [2], level;
        realtime origin;
        real fractions [3];
        fractions[0] = 0.1;
        fractions[1] = 0.5;
        fractions[2] = 0.9;
        start[0] = start_p;
        target[0] = final_p;
        start[1] = start_n;
        target[1] = final_n;
        for (int o = 0; o < 2; o++)
            for (int f = 0; f < 3; f++) crossing_time[o][f] = -1.0;
        origin = $realtime;
        previous[0] = outp;
        previous[1] = outn;
        while ($realtime < origin + PERIOD / 2.0 - 0.001) begin
            #0.001;
            present[0] = outp;
            present[1] = outn;
            for (int o = 0; o < 2; o++)
                for (int f = 0; f < 3; f++) begin
                    level = start[o] + fractions[f] * (target[o] - start[o]);
                    if (crossing_time[o][f] < 0.0 && (previous[o] - level) * (present[o] - level) <= 0.0
                        && present[o] != previous[o])
                        crossing_time[o][f] = $realtime - origin - 0.001 * (present[o] - level) / (present[o] - previous[o]);
                end
            previous[0] = present[0];
            previous[1] = present[1];
        end
        for (int o = 0; o < 2; o++)
            for (int f = 0; f < 3; f++)
                if (crossing_time[o][f] < 0.0) fail($sformatf("output %0d never crossed %0.1f of its step", o, fractions[f]));
    endtask

    real tau_on_sum = 0.0, tau_off_sum = 0.0, half_on_sum = 0.0, half_off_sum = 0.0;

    task automatic full_scale_step(input logic [7:0] to_code, input logic [7:0] next_code);
        real level_zero_p, level_zero_n, level_full_p, level_full_n;
        level_zero_p = SUPPLY;
        level_zero_n = SUPPLY - LOAD * total();
        level_full_p = SUPPLY - LOAD * total();
        level_full_n = SUPPLY;
        clk = 1'b1;
        if (to_code == 8'd255) watch_step(level_zero_p, level_full_p, level_zero_n, level_full_n);
        else watch_step(level_full_p, level_zero_p, level_full_n, level_zero_n);
        clk = 1'b0;
        d = next_code;
        #(PERIOD / 2.0 - 0.001);
        // outp falls as the cells turn onto it on the way up, outn on the way down
        for (int o = 0; o < 2; o++) begin
            if ((o == 0) == (to_code == 8'd255)) begin
                tau_on_sum += (crossing_time[o][2] - crossing_time[o][0]) / $ln(9.0);
                half_on_sum += crossing_time[o][1];
            end else begin
                tau_off_sum += (crossing_time[o][2] - crossing_time[o][0]) / $ln(9.0);
                half_off_sum += crossing_time[o][1];
            end
        end
    endtask

    // WAKE
    // From the falling edge of pd to the last exit of either output from 0.5 LSB of its final level.
    task automatic wake_into_mid_scale(input realtime held, input real window, output real wake);
        real band, final_p, final_n;
        realtime released, last_outside;
        int stop_cycles;
        band = 0.5 * LOAD * total() / 255.0;
        final_p = SUPPLY - LOAD * steered(thermometer(8'd128), 5'd0);
        final_n = SUPPLY - LOAD * (total() - steered(thermometer(8'd128), 5'd0));
        d = 8'd128;
        // pd rises in the low phase, and the clock stops through a long hold as in the retention runs
        #1.0 pd = 1'b1;
        #(PERIOD / 2.0 - 1.0);
        repeat (3) begin
            clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 2.0);
        end
        if ($abs(outp - SUPPLY) > band || $abs(outn - SUPPLY) > band)
            fail($sformatf("outputs %0.4f and %0.4f V in power-down, not at vdda", outp, outn));
        #(held);
        // release 2.05 ns after a falling edge of clk, as the wake bench does
        clk = 1'b1;
        #(PERIOD / 2.0) clk = 1'b0;
        #2.05 pd = 1'b0;
        released = $realtime;
        last_outside = released;
        stop_cycles = int'(window / PERIOD);
        #(PERIOD / 2.0 - 2.05);
        repeat (stop_cycles) begin
            clk = 1'b1;
            repeat (500) begin
                #0.01;
                if ($abs(outp - final_p) > band || $abs(outn - final_n) > band) last_outside = $realtime;
            end
            clk = 1'b0;
            repeat (500) begin
                #0.01;
                if ($abs(outp - final_p) > band || $abs(outn - final_n) > band) last_outside = $realtime;
            end
        end
        wake = last_outside - released;
    endtask

    // RUN
    int uses [7:1];
    logic [7:0] code_now, code_next;
    logic [8:0] want;
    logic [7:0] held_code = 8'd77;
    real wake;

    initial begin
        // START-UP
        // every cell off before the first capture, so both outputs sit at vdda
        #1;
        if ($abs(outp - SUPPLY) > LEVEL_TOLERANCE || $abs(outn - SUPPLY) > LEVEL_TOLERANCE)
            fail($sformatf("start-up: outputs %0.6f and %0.6f V, expected vdda", outp, outn));
        #(PERIOD - 1.0);

        // the first rising edge comes before any falling edge and must not be captured
        d = 8'd255;
        cycle(8'd255);
        if ($abs(sample_p - SUPPLY) > LEVEL_TOLERANCE || $abs(sample_n - SUPPLY) > LEVEL_TOLERANCE)
            fail($sformatf("first edge, clock gate closed: outputs %0.6f and %0.6f V, expected vdda", sample_p, sample_n));
        cycle(8'd0);
        check_level("first captured code 255", 7'h7f, 5'h1f, 1.0);

        // THERMOMETER WITH DEM_EN LOW
        code_now = 8'd0;
        for (int c = 0; c < 256; c++) begin
            code_next = 8'(c);
            cycle(code_next);
            check_level($sformatf("dem_en low, code %0d", code_now), thermometer(code_now), code_now[4:0], 1.0);
            code_now = code_next;
        end

        // STEP TIMING
        // two full-scale steps up and two down
        cycle(8'd0);
        cycle(8'd255);
        repeat (2) begin
            full_scale_step(8'd255, 8'd0);
            full_scale_step(8'd0, 8'd255);
        end
        against_figure("tau_on_ns", tau_on_sum / 4.0, STEP_TAU_ON);
        against_figure("tau_off_ns", tau_off_sum / 4.0, STEP_TAU_OFF);
        against_figure("half_on_ns", half_on_sum / 4.0, STEP_HALF_ON);
        against_figure("half_off_ns", half_off_sum / 4.0, STEP_HALF_OFF);

        // IREF
        // the full scale follows the reference current
        cycle(8'd200);
        iref = 0.5 * REFERENCE;
        cycle(8'd200);
        check_level("iref halved, code 200", thermometer(8'd200), 5'(200), 0.5);
        iref = REFERENCE;
        cycle(8'd0);
        cycle(8'd0);
        check_level("iref restored, code 0", 7'h00, 5'h00, 1.0);

        // ROTATION
        // dem_en is raised in the high phase and taken at the next falling edge. Every code once in a
        // scrambled order turns 896 unary cells on, 128 for each cell.
        clk = 1'b1;
        #1 dem_en = 1'b1;
        #(PERIOD / 2.0 - 1.0) clk = 1'b0;
        #(PERIOD / 2.0);
        for (int k = 1; k <= 7; k++) uses[k] = 0;
        pointer = 0;
        code_now = 8'd0;
        for (int c = 0; c <= 256; c++) begin
            code_next = c < 256 ? 8'((c * 37 + 11) % 256) : 8'd0;
            cycle(code_next);
            check_level($sformatf("dem_en high, code %0d, pointer %0d", code_now, pointer),
                        rotated(code_now, pointer), code_now[4:0], 1.0);
            for (int k = 1; k <= 7; k++) uses[k] += rotated(code_now, pointer) >> (k - 1) & 1;
            pointer = (pointer + code_now[7:5]) % 7;
            code_now = code_next;
        end
        for (int k = 1; k <= 7; k++)
            if (uses[k] != 128) fail($sformatf("unary cell %0d used %0d times of 896, not 128", k, uses[k]));

        // a power-down clears the pointer, so the first code after the release starts at cell 1
        cycle(8'd96);
        cycle(8'd96);
        pointer = (pointer + 3) % 7;
        if (pointer == 0) begin
            cycle(8'd64);
            pointer = 2;
        end
        #1 pd = 1'b1;
        cycle(8'd96);
        cycle(8'd96);
        #1 pd = 1'b0;
        cycle(8'd96);
        cycle(8'd96);
        cycle(8'd96);
        check_level("dem_en high, first capture after power-down", rotated(8'd96, 0), 5'd0, 1.0);
        cycle(8'd96);
        check_level("dem_en high, second capture after power-down", rotated(8'd96, 3), 5'd0, 1.0);

        // TEST MODE
        // rst_n is pulsed on entry and test_en raised in the high phase. The rotation stays bypassed
        // although dem_en is high.
        rst_n = 1'b0;
        clk = 1'b1;
        #1 test_en = 1'b1;
        #1 rst_n = 1'b1;
        d = 8'd77;
        #(PERIOD / 2.0 - 2.0) clk = 1'b0;
        #(PERIOD / 2.0);
        for (int n = 0; n < SEQUENCE_CLOCKS + 20; n++) begin
            want = expected_sequence(n);
            if (done !== want[8]) fail($sformatf("test mode, edge %0d: done %b, expected %b", n, done, want[8]));
            cycle(8'd77);
            check_level($sformatf("test mode, edge %0d, code %0d", n, want[7:0]), thermometer(want[7:0]),
                        want[4:0], 1.0);
        end

        // rst_n after the sequence clears done and restarts the ramp at 0
        #1 rst_n = 1'b0;
        #1 if (done !== 1'b0) fail("done still high under rst_n");
        #1 rst_n = 1'b1;
        for (int n = 0; n < 3; n++) begin
            cycle(8'd77);
            check_level($sformatf("test mode, edge %0d after rst_n", n), thermometer(8'(n)), 5'(n), 1.0);
            if (done !== 1'b0) fail($sformatf("done %b after rst_n", done));
        end

        // test_en dropped in the low phase: d returns at the first capture after the next falling edge,
        // the sequencer is held in reset, and the rotation starts again from cell 1
        #1 test_en = 1'b0;
        cycle(8'd77);
        cycle(8'd77);
        if (done !== 1'b0) fail($sformatf("done %b with test_en low", done));
        check_level("test mode left, code 77", rotated(held_code, 0), held_code[4:0], 1.0);
        #1 dem_en = 1'b0;
        cycle(8'd0);
        cycle(8'd0);
        cycle(8'd0);
        check_level("dem_en low again, code 0", 7'h00, 5'h00, 1.0);

        // WAKE
        wake_into_mid_scale(1.0e4, 60.0, wake);
        against_figure("wake_ns", wake, WAKE);
        wake_into_mid_scale(0.9 * RETENTION, 250.0, wake);
        $display("measured wake_held_ns %0.4f against %0.4f", wake, HELD_WAKE_LIMIT);
        if (!(wake <= HELD_WAKE_LIMIT)) fail($sformatf("wake_held_ns %0.4f ns over %0.1f ns", wake, HELD_WAKE_LIMIT));
        wake_into_mid_scale(END_STATE_HOLD, 1300.0, wake);
        against_figure("cold_wake_ns", wake, COLD_WAKE);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
