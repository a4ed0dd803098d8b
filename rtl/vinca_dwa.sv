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
    logic [2:0] pointer;                // cell index 0 to 6 where the next code starts
    logic [2:0] count;
    logic [3:0] sum;
    logic [2:0] next_pointer;
    logic [13:0] doubled;
    logic [6:0] rotated;

    // COUNT OF CELLS ON
    // The decoder gives a true thermometer, so the count is read from its edges.
    assign count[2] = thermometer[4];
    assign count[1] = (thermometer[2] & !thermometer[4]) | thermometer[6];
    assign count[0] = (thermometer[1] & !thermometer[2]) | (thermometer[3] & !thermometer[4])
                    | (thermometer[5] & !thermometer[6]) | thermometer[7];

    // ROTATION
    // Cell k is on when (k - pointer) mod 7 is below the count.
    assign doubled = {thermometer, thermometer};
    assign rotated = doubled[7 - pointer +: 7];

    assign active = enable & !test_select;
    assign cells  = active ? rotated : thermometer;

    // POINTER
    assign sum          = pointer + count;
    assign next_pointer = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

    // REGISTERS
    // dem_en may change in either phase of clk, so it is taken on the falling edge, half a period ahead of
    // the capture that first uses it. The pointer moves on the rising edge with the drivers' capture, so the
    // code captured at an edge takes the pointer left by the codes before it.
    always_ff @(negedge clk or posedge off) begin
        if (off) enable <= 1'b0;
        else     enable <= dem_en;
    end

    always_ff @(posedge clk or posedge off) begin
        if (off)         pointer <= '0;
        else if (active) pointer <= next_pointer;
        else             pointer <= '0;
    end

endmodule
