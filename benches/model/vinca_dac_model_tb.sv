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
    parameter real time_constant = 0.43,
    parameter real load_resistance = 400.0,
    parameter real supply = 1.8,
    parameter real time_step = 0.01,
    parameter real period = 10.0,       // ns, 100 MS/s
    parameter real setup = 2.0          // ns from a code change to the clock edge that takes it
);

    logic clk = 1'b0;
    logic [7:0] code = 8'd0;
    real outp, outn;

    vinca_dac_model #(
        .current_t1(current_t1), .current_t2(current_t2), .current_t3(current_t3),
        .current_t4(current_t4), .current_t5(current_t5), .current_t6(current_t6),
        .current_t7(current_t7),
        .current_b0(current_b0), .current_b1(current_b1), .current_b2(current_b2),
        .current_b3(current_b3), .current_b4(current_b4),
        .time_constant(time_constant), .load_resistance(load_resistance), .supply(supply),
        .time_step(time_step)
    ) dut (
        .clk(clk),
        .code(code),
        .outp(outp),
        .outn(outn)
    );

    // CODE FILE IN, SAMPLES OUT
    // Each sample is taken in the same process just before the next rising edge, so it holds
    // the settled end of the update and never races the model's own edge.
    integer codes, samples, value, count;
    string code_name, sample_name;

    initial begin
        if (!$value$plusargs("codes=%s", code_name)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("samples=%s", sample_name)) $fatal(1, "no +samples=FILE");
        codes = $fopen(code_name, "r");
        if (codes == 0) $fatal(1, "cannot read %s", code_name);
        samples = $fopen(sample_name, "w");
        if (samples == 0) $fatal(1, "cannot write %s", sample_name);

        count = 0;
        while ($fscanf(codes, "%d\n", value) == 1) begin
            if (value < 0 || value > 255) $fatal(1, "code %0d out of range", value);
            code = value[7:0];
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
