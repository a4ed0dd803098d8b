// Self-checking testbench of vinca_dwa against a reference rotation that walks the cells one by one.
`timescale 1ns/1ps

module dwa_tb;

    localparam real PERIOD = 10.0;
    localparam real CODE_DELAY = 2.0;           // thermometer change after the rising edge
    localparam real SELECT_DELAY = 1.0;         // seq_select change after the falling edge
    localparam real SAMPLE_BEFORE = 0.5;        // cells held before each rising edge
    localparam int  WINDOW_CAPTURES = 400;      // captures kept for the balance check of every window

    logic       clk = 1'b0;
    logic       off = 1'b0;
    logic       dem_en = 1'b0;
    logic       test_select = 1'b0;
    logic [7:1] thermometer = '0;
    logic [7:1] cells;

    vinca_dwa dut (.clk(clk), .off(off), .dem_en(dem_en), .test_select(test_select),
                   .thermometer(thermometer), .cells(cells));

    int errors = 0;
    int captures = 0;
    int seed = 20261226;

    // REFERENCE
    // The rotation as a walk: the code's cells are taken one after another from the pointer, wrapping
    // from cell 7 to cell 1, and the pointer is left on the cell after the last one taken.
    int         reference_pointer = 0;      // 0 for cell 1
    logic       reference_enable = 1'b0;
    int         uses [1:7];
    int         window_cells [0:WINDOW_CAPTURES - 1];
    int         window_length = 0;

    function automatic int cells_on(input logic [7:1] code);
        int count = 0;
        for (int k = 1; k <= 7; k++)
            if (code[k]) count++;
        return count;
    endfunction

    function automatic logic [7:1] walk(input int pointer, input int count);
        logic [7:1] taken = '0;
        int place = pointer;
        repeat (count) begin
            taken[place + 1] = 1'b1;
            place = (place == 6) ? 0 : place + 1;
        end
        return taken;
    endfunction

    function automatic logic [7:1] expected_cells();
        if (off || !reference_enable || test_select) return thermometer;
        return walk(reference_pointer, cells_on(thermometer));
    endfunction

    function automatic logic [7:1] thermometer_of(input int count);
        logic [7:1] code = '0;
        for (int k = 1; k <= count; k++) code[k] = 1'b1;
        return code;
    endfunction

    task automatic fail(input string what);
        errors++;
        $display("dwa: %s at %0.3f ns: cells %b, expected %b (thermometer %b, pointer %0d)",
                 what, $realtime, cells, expected_cells(), thermometer, reference_pointer);
    endtask

    task automatic compare(input string what);
        logic [7:1] wanted = expected_cells();
        for (int k = 1; k <= 7; k++)
            if (cells[k] !== wanted[k]) begin
                fail(what);
                return;
            end
    endtask

    // CLOCK AND REFERENCE REGISTERS
    // The reference moves with the same edges as the design: the enable on the falling edge, the pointer
    // on the rising edge, both cleared at once by off.
    bit clock_running = 1'b1;

    always begin
        #(PERIOD / 2.0);
        if (clock_running) clk = ~clk;
    end

    always @(negedge clk) if (!off) reference_enable <= dem_en;

    always @(posedge clk) begin
        if (!off) begin
            compare_before_edge();
            captures++;
            if (reference_enable && !test_select) begin
                reference_pointer = (reference_pointer + cells_on(thermometer)) % 7;
                count_uses(cells);
            end else begin
                reference_pointer = 0;
                clear_uses();
            end
        end
    end

    always @(posedge off) begin
        reference_pointer = 0;
        reference_enable = 1'b0;
        clear_uses();
    end

    // The drivers capture what is held through the setup window before the edge.
    realtime last_change = 0.0;
    always @(cells) last_change = $realtime;

    task automatic compare_before_edge();
        if ($realtime - last_change < SAMPLE_BEFORE) fail("cells moved in the setup window");
        compare("capture");
    endtask

    // BALANCE
    // Over every run of rotated captures, each cell is used as often as any other to within one use. The
    // count starts again wherever the pointer is cleared.
    task automatic clear_uses();
        window_length = 0;
        for (int k = 1; k <= 7; k++) uses[k] = 0;
    endtask

    task automatic count_uses(input logic [7:1] used);
        int packed_cells = 0;
        for (int k = 1; k <= 7; k++) begin
            if (used[k]) uses[k]++;
            if (used[k]) packed_cells |= 1 << (k - 1);
        end
        if (window_length < WINDOW_CAPTURES) begin
            window_cells[window_length] = packed_cells;
            window_length++;
        end
    endtask

    task automatic check_windows(input string what);
        int window_uses [1:7];
        int most, least, worst = 0;
        for (int first = 0; first < window_length; first++) begin
            for (int k = 1; k <= 7; k++) window_uses[k] = 0;
            for (int last = first; last < window_length; last++) begin
                for (int k = 1; k <= 7; k++)
                    if (window_cells[last][k - 1]) window_uses[k]++;
                most = window_uses[1];
                least = window_uses[1];
                for (int k = 2; k <= 7; k++) begin
                    if (window_uses[k] > most) most = window_uses[k];
                    if (window_uses[k] < least) least = window_uses[k];
                end
                if (most - least > worst) worst = most - least;
            end
        end
        if (worst > 1) begin
            errors++;
            $display("dwa: %s: a run of captures uses one cell %0d times more than another", what, worst);
        end
    endtask

    // STIMULUS
    task automatic apply_code(input int count);
        #(CODE_DELAY) thermometer = thermometer_of(count);
        #0.1 compare("bypass or rotation right after the code");
        @(posedge clk);
    endtask

    task automatic random_codes(input int number);
        repeat (number) apply_code($unsigned($random(seed)) % 8);
    endtask

    task automatic codes(input string counts);
        for (int i = 0; i < counts.len(); i++) apply_code(counts[i] - "0");
    endtask

    task automatic set_select(input logic level);
        @(negedge clk);
        #(SELECT_DELAY) test_select = level;
        @(posedge clk);
    endtask

    task automatic start_rotation();
        #(CODE_DELAY + 1.0) dem_en = 1'b1;
        @(posedge clk);
    endtask

    task automatic check_balance(input string what);
        int most = uses[1], least = uses[1];
        for (int k = 2; k <= 7; k++) begin
            if (uses[k] > most) most = uses[k];
            if (uses[k] < least) least = uses[k];
        end
        if (most - least > 1) begin
            errors++;
            $display("dwa: %s: cell uses from %0d to %0d", what, least, most);
        end
        check_windows(what);
    endtask

    initial begin
        // POWER-UP
        // The registers start unknown, and off clears them with the clock stopped low, as the cell clock
        // gate holds it in power-down.
        clock_running = 1'b0;
        #1 off = 1'b1;
        #1 if ($isunknown(cells)) fail("unknown cells under off");
        #3 off = 1'b0;
        #2 clock_running = 1'b1;
        @(posedge clk);

        // BYPASS WITH DEM_EN LOW
        // Every code and 200 random ones give exactly the thermometer, at once and at every capture.
        for (int n = 0; n <= 7; n++) apply_code(n);
        random_codes(200);

        // ROTATION
        // Directed runs first: every count from each pointer position, full and empty codes that leave the
        // pointer in place, and single cells that walk it round.
        start_rotation();
        codes("1234567076543210");
        codes("1111111111");
        codes("77007307");
        codes("346152743");
        for (int pointer_steps = 0; pointer_steps < 7; pointer_steps++)
            for (int n = 0; n <= 7; n++) begin
                apply_code(1);
                apply_code(n);
            end
        check_balance("directed codes");

        dem_en = 1'b0;
        @(posedge clk);
        @(posedge clk);
        start_rotation();
        random_codes(WINDOW_CAPTURES);
        check_balance("random codes");

        // WAKE-UP STATES
        // The operating point can leave the pointer register in any state with the rotation already on, so
        // each of the eight is written into it in the low phase. State 7 must act as cell 1.
        for (int state = 0; state < 8; state++) begin
            @(negedge clk);
            #1 dut.pointer = 3'(state);
            reference_pointer = (state == 7) ? 0 : state;
            clear_uses();
            random_codes(10);
        end

        // TEST SELECT
        // seq_select bypasses the rotation from the capture after it rises and clears the pointer, so the
        // rotation starts again from cell 1 when it falls.
        start_rotation();
        random_codes(13);
        check_balance("before test mode");
        set_select(1'b1);
        random_codes(20);
        set_select(1'b0);
        random_codes(30);
        check_balance("after test mode");

        // FORCE-OFF
        // off clears the pointer and the enable at once, in the low and the high phase, with the clock
        // stopped as in power-down and with it running.
        random_codes(5);
        @(negedge clk);
        #1 off = 1'b1;
        #0.1 compare("off in the low phase");
        clock_running = 1'b0;
        #21 off = 1'b0;
        #1 clock_running = 1'b1;
        @(posedge clk);
        random_codes(25);

        random_codes(9);
        @(posedge clk);
        #(CODE_DELAY + 1.0) off = 1'b1;
        #0.1 compare("off in the high phase");
        random_codes(3);
        @(negedge clk);
        #1 off = 1'b0;
        random_codes(40);

        // dem_en falls again: the capture after the next falling edge is the thermometer
        dem_en = 1'b0;
        random_codes(30);

        $display("captures = %0d", captures);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
