// Real-number model of the vinca-steer macro: twelve cell currents steered into two resistive loads.
`timescale 1ns/1ps

module vinca_dac_model #(
    parameter real current_t1 = 125.0e-6,       // A at the nominal reference, unary cells of 32 units
    parameter real current_t2 = 125.0e-6,
    parameter real current_t3 = 125.0e-6,
    parameter real current_t4 = 125.0e-6,
    parameter real current_t5 = 125.0e-6,
    parameter real current_t6 = 125.0e-6,
    parameter real current_t7 = 125.0e-6,
    parameter real current_b0 = 3.90625e-6,     // binary cells of 1, 2, 4, 8 and 16 units
    parameter real current_b1 = 7.8125e-6,
    parameter real current_b2 = 15.625e-6,
    parameter real current_b3 = 31.25e-6,
    parameter real current_b4 = 62.5e-6,
    parameter real reference = 31.25e-6,        // A into iref at which the cell currents hold
    parameter real load_resistance = 400.0,     // ohm, each output to vdda
    // Timing as the model bench fits it at tt_027C_1v80 from the step through the drawn driver row
    parameter real delay = 0.685,               // ns, clock edge to the start of the output step
    parameter real time_constant_on = 0.490,    // ns, output that the cells turn onto (falling)
    parameter real time_constant_off = 0.530,   // ns, output that the cells leave (rising)
    // Held bias: a power-down up to retention_time wakes from the held lines. After a longer one the model
    // takes the lines as drifted to their end state and holds the cells off for recharge_time while the
    // mirror restores them. At ff_085C_1v98 the macro wakes within 200 ns after up to 3 ms (183 ns at 3 ms)
    // and in 823 ns from the end state, against 16.4 ns after 10 us (datasheet, Retention of the held bias;
    // Recorded runs, Retention of the held bias).
    parameter real retention_time = 3.0e6,      // ns
    parameter real recharge_time = 806.0,       // ns, 823 ns less the wake from held lines
    parameter real time_step = 0.01,            // ns between output updates while settling
    parameter real settled = 1.0e-9             // V, where the exponentials stop
) (
    input  logic [7:0] d,
    input  logic       clk,
    input  logic       pd,
    input  logic       test_en,
    input  logic       dem_en,
    input  logic       rst_n,
    output logic       done,
    input  real        iref,
    output real        outp,
    output real        outn,
    input  real        vdda,
    input  real        vddd,
    input  real        vss
);

    localparam int CELLS = 12;                  // t1 to t7 in bits 0 to 6, b0 to b4 in bits 7 to 11

    // CELL CURRENTS
    real current [CELLS];

    initial begin
        current[0] = current_t1;
        current[1] = current_t2;
        current[2] = current_t3;
        current[3] = current_t4;
        current[4] = current_t5;
        current[5] = current_t6;
        current[6] = current_t7;
        current[7] = current_b0;
        current[8] = current_b1;
        current[9] = current_b2;
        current[10] = current_b3;
        current[11] = current_b4;
    end

    function automatic real sum(input logic [CELLS-1:0] cells, input real scale);
        real total = 0.0;
        for (int i = 0; i < CELLS; i++)
            if (cells[i]) total += scale * current[i];
        return total;
    endfunction

    // START-UP
    // The model starts as if released from power-down at time 0, with every cell off, the DWA pointer
    // cleared and both clock gates closed. The macro itself starts from whatever its operating point leaves.
    logic starting = 1'b0;

    initial begin
        #0.001 starting = 1'b1;
        #0.001 starting = 1'b0;
    end

    // POWER-DOWN AND BIAS
    realtime entered = 0.0;
    realtime restored = 0.0;
    logic recharging = 1'b0;
    logic recharged = 1'b0;
    logic off;

    always @(posedge pd) entered = $realtime;

    always @(negedge pd)
        if ($realtime - entered > retention_time) begin
            restored = $realtime + recharge_time;
            recharging = 1'b1;
            recharged <= #(recharge_time) !recharged;
        end

    always @(recharged)
        if ($realtime >= restored) recharging = 1'b0;

    assign off = pd | recharging | starting;

    // CLOCK GATES
    // Both open and close only on a falling edge of clk, as in vinca_pd, so a release or a change of
    // test_en in either phase gives whole clock pulses.
    logic cells_open, seq_open;
    logic clk_cells, clk_seq, seq_reset_n;

    always @(negedge clk or posedge starting) begin
        if (starting) begin
            cells_open <= 1'b0;
            seq_open <= 1'b0;
        end else begin
            cells_open <= !off;
            seq_open <= test_en;
        end
    end

    assign clk_cells = clk & cells_open;
    assign clk_seq = clk & seq_open;
    assign seq_reset_n = rst_n & seq_open;

    // TEST SEQUENCER AND CODE MUX
    logic [7:0] seq, code;

    vinca_testseq sequencer (.clk(clk_seq), .rst_n(seq_reset_n), .seq(seq), .done(done));

    assign code = seq_open ? seq : d;

    // DECODER AND ROTATION
    logic [7:1] thermometer, unary;

    always @(code)
        for (int k = 1; k <= 7; k++) thermometer[k] = code[7:5] >= k;

    vinca_dwa rotation (.clk(clk_cells), .off(off), .dem_en(dem_en), .test_select(seq_open),
                        .thermometer(thermometer), .cells(unary));

    // DRIVERS
    // The captured state reaches the switches after the clock-to-output delay. Force-off acts at once and
    // leaves both switches of every cell open until the next capture.
    logic [CELLS-1:0] delivered = '0;
    logic [CELLS-1:0] onto_p = '0, onto_n = '0;
    int unsigned deliveries = 0;

    // Icarus 13 reports a concatenation of known bits as unknown, so the bits are gathered first.
    logic [CELLS-1:0] switching;

    always @(posedge clk_cells) begin
        switching = {code[4:0], unary};
        if ($isunknown(switching)) begin
            $error("vinca_dac_model: unknown code %b or cells %b at %0t", code, unary, $realtime);
        end else begin
            delivered <= #(delay) switching;
            deliveries <= #(delay) deliveries + 1;
        end
    end

    always @(deliveries or posedge off)
        if (off) begin
            onto_p = '0;
            onto_n = '0;
        end else begin
            onto_p = delivered;
            onto_n = ~delivered;
        end

    // SUPPLIES
    always @(vdda or vddd or vss)
        if ($realtime > 0 && (vdda - vss < 1.62 || vdda - vss > 1.98 || vddd - vss < 1.62 || vddd - vss > 1.98))
            $error("vinca_dac_model: supplies %0.3f V and %0.3f V outside 1.62 to 1.98 V at %0t",
                   vdda - vss, vddd - vss, $realtime);

    // OUTPUTS
    // Each output is vdda - R I + on + off. Current that arrives on an output adds R dI to its on part,
    // which decays with time_constant_on, and current that leaves it takes R dI from its off part, which
    // decays with time_constant_off. A change of iref counts as current arriving or leaving.
    logic [CELLS-1:0] last_p = '0, last_n = '0;
    real scale = 1.0, last_scale = 1.0;
    real current_p = 0.0, current_n = 0.0;
    real on_p = 0.0, off_p = 0.0, on_n = 0.0, off_n = 0.0;
    realtime updated = 0.0;
    int unsigned changes = 0;

    function automatic real arriving(input logic [CELLS-1:0] previous, input logic [CELLS-1:0] present,
                                   input real old_scale, input real new_scale);
        real kept = sum(previous & present, new_scale) - sum(previous & present, old_scale);
        return sum(present & ~previous, new_scale) + (kept > 0.0 ? kept : 0.0);
    endfunction

    function automatic real leaving(input logic [CELLS-1:0] previous, input logic [CELLS-1:0] present,
                                   input real old_scale, input real new_scale);
        real kept = sum(previous & present, new_scale) - sum(previous & present, old_scale);
        return sum(previous & ~present, old_scale) - (kept < 0.0 ? kept : 0.0);
    endfunction

    task automatic decay_to_now();
        real elapsed = $realtime - updated;
        on_p *= $exp(-elapsed / time_constant_on);
        on_n *= $exp(-elapsed / time_constant_on);
        off_p *= $exp(-elapsed / time_constant_off);
        off_n *= $exp(-elapsed / time_constant_off);
        updated = $realtime;
    endtask

    always @(onto_p or onto_n or iref) begin
        scale = iref / reference;
        decay_to_now();
        on_p += load_resistance * arriving(last_p, onto_p, last_scale, scale);
        off_p -= load_resistance * leaving(last_p, onto_p, last_scale, scale);
        on_n += load_resistance * arriving(last_n, onto_n, last_scale, scale);
        off_n -= load_resistance * leaving(last_n, onto_n, last_scale, scale);
        current_p = sum(onto_p, scale);
        current_n = sum(onto_n, scale);
        last_p = onto_p;
        last_n = onto_n;
        last_scale = scale;
        changes++;
    end

    always @(changes or vdda or starting) begin : approach
        forever begin
            decay_to_now();
            outp = vdda - load_resistance * current_p + on_p + off_p;
            outn = vdda - load_resistance * current_n + on_n + off_n;
            if ($abs(on_p) + $abs(off_p) + $abs(on_n) + $abs(off_n) < settled) begin
                on_p = 0.0;
                off_p = 0.0;
                on_n = 0.0;
                off_n = 0.0;
                outp = vdda - load_resistance * current_p;
                outn = vdda - load_resistance * current_n;
                disable approach;
            end
            #(time_step);
        end
    end

endmodule
