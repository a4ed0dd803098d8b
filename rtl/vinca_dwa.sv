// Data-weighted averaging of the seven unary cells: each code's cells start where the last code's ended.
`timescale 1ns/1ps

module vinca_dwa (
    input  logic       clk,             // clk_cells, the drivers capture on its rising edge
    input  logic       off,             // force-off of power-down, clears the pointer
    input  logic       dem_en,
    input  logic       test_select,     // sequencer code selected, rotation bypassed
    input  logic [7:1] thermometer,     // t1 to t7 of the decoder
    output logic [7:1] cells            // to the drivers of t1 to t7
);

    logic       enable;                 // dem_en, taken on the falling edge
    logic       active;
    logic [6:0] pointer;                // one-hot, bit i set when the next code starts at cell i + 1
    logic [6:0] advance;                // one-hot count of cells on, modulo 7
    logic [6:0] next_pointer;

    // COUNT OF CELLS ON
    // The decoder gives a true thermometer, so the count modulo 7 is the place of its edge. Seven cells on
    // advance the pointer by a whole turn, as none do.
    assign advance[0] = !thermometer[1] | thermometer[7];
    for (genvar m = 1; m < 7; m++) begin : edges
        assign advance[m] = thermometer[m] & !thermometer[m + 1];
    end

    // ROTATION
    // The pointer is one-hot and the count is decoded from the thermometer's edge, so the rotated cells and
    // the next pointer are each a single AND-OR of seven terms. The bypass is a term of its own beside them,
    // so that the thermometer reaches the cells through one gate in test mode, where it arrives latest.
    assign active = enable & !test_select;

    always_comb begin
        cells        = '0;
        next_pointer = '0;
        for (int k = 0; k < 7; k++) begin
            cells[k + 1] = !active & thermometer[k + 1];
            for (int i = 0; i < 7; i++) begin
                cells[k + 1]    |= active & pointer[i] & thermometer[(k - i + 7) % 7 + 1];
                next_pointer[k] |= pointer[i] & advance[(k - i + 7) % 7];
            end
        end
    end

    // REGISTERS
    // dem_en may change in either phase of clk, so it is taken on the falling edge, half a period ahead of
    // the capture that first uses it. The pointer moves on the rising edge with the drivers' capture, so the
    // code captured at an edge takes the pointer left by the codes before it.
    always_ff @(negedge clk or posedge off) begin
        if (off) enable <= 1'b0;
        else     enable <= dem_en;
    end

    always_ff @(posedge clk or posedge off) begin
        if (off)         pointer <= 7'b000_0001;
        else if (active) pointer <= next_pointer;
        else             pointer <= 7'b000_0001;
    end

endmodule
