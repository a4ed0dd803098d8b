// Real-number model of the vinca-steer DAC: twelve cell currents into two resistive loads with one time constant.
`timescale 1ns/1ps

module vinca_dac_model #(
    parameter real current_t1 = 125.0e-6,       // unary cells, 32 units of 3.90625 uA, in A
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
    parameter real time_constant = 0.43,        // ns
    parameter real load_resistance = 400.0,     // ohm, each output to the supply
    parameter real supply = 1.8,                // V
    parameter real time_step = 0.01,            // ns between output updates while settling
    parameter real settled = 1.0e-9             // V, where the exponential stops
) (
    input  logic clk,
    input  logic [7:0] code,
    output real  outp,
    output real  outn
);

    // CELL CURRENTS
    real unary [1:7];
    real binary [0:4];
    real total;

    initial begin
        unary[1] = current_t1;
        unary[2] = current_t2;
        unary[3] = current_t3;
        unary[4] = current_t4;
        unary[5] = current_t5;
        unary[6] = current_t6;
        unary[7] = current_t7;
        binary[0] = current_b0;
        binary[1] = current_b1;
        binary[2] = current_b2;
        binary[3] = current_b3;
        binary[4] = current_b4;
        total = 0.0;
        for (int i = 1; i <= 7; i++) total += unary[i];
        for (int i = 0; i <= 4; i++) total += binary[i];
    end

    // Unary cell i is on when the three MSBs are at least i, as the thermometer decoder drives it.
    function automatic real steered(input logic [7:0] value);
        real sum = 0.0;
        for (int i = 1; i <= 7; i++)
            if (value[7:5] >= i) sum += unary[i];
        for (int i = 0; i <= 4; i++)
            if (value[i]) sum += binary[i];
        return sum;
    endfunction

    // SETTLING
    real start_p, start_n, final_p, final_n;
    realtime edge_time;
    int unsigned edge_count = 0;

    initial begin
        #0;
        final_p = supply;
        final_n = supply - load_resistance * total;
        start_p = final_p;
        start_n = final_n;
        outp = final_p;
        outn = final_n;
    end

    // RETIMING
    // An unknown code is reported and the outputs keep their course, so a bench sees the stale level.
    always @(posedge clk) begin
        if ($isunknown(code)) begin
            $error("vinca_dac_model: unknown code %b at %0t", code, $realtime);
        end else begin
            start_p = outp;
            start_n = outn;
            final_p = supply - load_resistance * steered(code);
            final_n = supply - load_resistance * (total - steered(code));
            edge_time = $realtime;
            edge_count++;
        end
    end

    // Each output follows final + (start - final) exp(-t / tau), evaluated every time_step until settled.
    always @(edge_count) begin : approach
        real decay;
        forever begin
            decay = $exp(-($realtime - edge_time) / time_constant);
            outp = final_p + (start_p - final_p) * decay;
            outn = final_n + (start_n - final_n) * decay;
            if (decay * ($abs(start_p - final_p) + $abs(start_n - final_n)) < settled) begin
                outp = final_p;
                outn = final_n;
                disable approach;
            end
            #(time_step);
        end
    end

endmodule
