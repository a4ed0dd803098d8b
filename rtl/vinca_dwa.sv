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
    logic [2:0] pointer;                // cell where the next code starts, 0 for t1; 7 acts as 0
    logic [6:0] start;                  // the pointer one-hot
    logic [6:0] advance;                // one-hot count of cells on, modulo 7
    logic [6:0] next_start;
    logic [2:0] next_pointer;
    logic [7:1] rotated;

    // COUNT OF CELLS ON
    // The decoder gives a true thermometer, so the count modulo 7 is the place of its edge. Seven cells on
    // advance the pointer by a whole turn, as none do.
    assign advance[0] = !thermometer[1] | thermometer[7];
    for (genvar m = 1; m < 7; m++) begin : edges
        assign advance[m] = thermometer[m] & !thermometer[m + 1];
    end

    // POINTER
    // The register is binary so that every state it can wake up in is a legal one. It is decoded one-hot
    // right after the clock edge, well ahead of the thermometer.
    assign start[0] = (pointer == 3'd0) | (pointer == 3'd7);
    for (genvar i = 1; i < 7; i++) begin : decode
        assign start[i] = (pointer == 3'(i));
    end

    assign next_pointer[0] = next_start[1] | next_start[3] | next_start[5];
    assign next_pointer[1] = next_start[2] | next_start[3] | next_start[6];
    assign next_pointer[2] = next_start[4] | next_start[5] | next_start[6];

    // ROTATION
    // Both the rotated cells and the next pointer are a single AND-OR of seven terms, and the rotated cells
    // are all low while bypassed.
    assign active = enable & !test_select;

    always_comb begin
        rotated    = '0;
        next_start = '0;
        for (int k = 0; k < 7; k++) begin
            for (int i = 0; i < 7; i++) begin
                rotated[k + 1] |= active & start[i] & thermometer[(k - i + 7) % 7 + 1];
                next_start[k]  |= start[i] & advance[(k - i + 7) % 7];
            end
        end
    end

    // BYPASS
    // A block of its own, which the flow keeps apart from the rotation, so that in test mode, where the
    // thermometer arrives latest, it reaches the cells through one gate.
    vinca_dwa_bypass bypass (.active(active), .thermometer(thermometer), .rotated(rotated), .cells(cells));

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

module vinca_dwa_bypass (
    input  logic       active,
    input  logic [7:1] thermometer,
    input  logic [7:1] rotated,
    output logic [7:1] cells
);

    assign cells = ({7{!active}} & thermometer) | rotated;

endmodule
