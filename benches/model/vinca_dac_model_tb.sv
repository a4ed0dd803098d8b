// Plays a code file through vinca_dac_model and writes both outputs at the end of every update.
`timescale 1ns/1ps

module vinca_dac_model_tb #(
    parameter real current_t1 = 125.0e-6,
    parameter real current_t2 = 125.0e-6,
    parameter real current_t3 = 125.0e-6,
    parameter real current_t4 = 125.0e-6,
    parameter real current_t5 = 125.0e-6,
    parameter real current_t6 = 125.0e-6,
    parameter real current_t7 = 125.0e-6,
    parameter real current_b0 = 3.90625e-6,
    parameter real current_b1 = 7.8125e-6,
    parameter real current_b2 = 15.625e-6,
    parameter real current_b3 = 31.25e-6,
    parameter real current_b4 = 62.5e-6,
    parameter real reference = 31.25e-6,
    parameter real reference_in = 31.25e-6,     // A driven into iref
    parameter real load_resistance = 400.0,
    parameter real delay = 0.0,
    parameter real time_constant_on = 0.43,
    parameter real time_constant_off = 0.43,
    parameter real supply = 1.8,
    parameter real time_step = 0.01,
    parameter real period = 10.0,       // ns, 100 MS/s
    parameter real setup = 2.0          // ns from a code change to the clock edge that takes it
);

    logic clk = 1'b0;
    logic [7:0] d = 8'd0;
    logic dem_en = 1'b0;
    logic done;
    real outp, outn;

    vinca_dac_model #(
        .current_t1(current_t1), .current_t2(current_t2), .current_t3(current_t3),
        .current_t4(current_t4), .current_t5(current_t5), .current_t6(current_t6),
        .current_t7(current_t7),
        .current_b0(current_b0), .current_b1(current_b1), .current_b2(current_b2),
        .current_b3(current_b3), .current_b4(current_b4),
        .reference(reference), .load_resistance(load_resistance), .delay(delay),
        .time_constant_on(time_constant_on), .time_constant_off(time_constant_off), .time_step(time_step)
    ) dut (
        .d(d), .clk(clk), .pd(1'b0), .test_en(1'b0), .dem_en(dem_en), .rst_n(1'b1), .done(done),
        .iref(reference_in), .outp(outp), .outn(outn), .vdda(supply), .vddd(supply), .vss(0.0)
    );

    // CODE FILE IN, SAMPLES OUT
    // Each sample is taken in the same process just before the next rising edge, so it holds
    // the settled end of the update and never races the model's own edge.
    integer codes, samples, value, count, rotate;
    string code_name, sample_name;

    initial begin
        if (!$value$plusargs("codes=%s", code_name)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("samples=%s", sample_name)) $fatal(1, "no +samples=FILE");
        if ($value$plusargs("dem_en=%d", rotate)) dem_en = rotate != 0;
        codes = $fopen(code_name, "r");
        if (codes == 0) $fatal(1, "cannot read %s", code_name);
        samples = $fopen(sample_name, "w");
        if (samples == 0) $fatal(1, "cannot write %s", sample_name);

        // two clock pulses before the first code: the first opens the model's clock gate, and the falling
        // edge of the second takes dem_en into the rotation
        repeat (2) begin
            #(setup) clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2 - setup);
        end

        count = 0;
        while ($fscanf(codes, "%d\n", value) == 1) begin
            if (value < 0 || value > 255) $fatal(1, "code %0d out of range", value);
            d = value[7:0];
            #(setup);
            if (count > 0) $fwrite(samples, "%.12e %.12e\n", outp, outn);
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2 - setup);
            count++;
        end
        if (!$feof(codes)) $fatal(1, "%s: unreadable line after %0d codes", code_name, count);
        #(setup);
        if (count > 0) $fwrite(samples, "%.12e %.12e\n", outp, outn);
        $fclose(samples);
        $finish;
    end

endmodule
