// Rotation that moves its pointer one cell too far after each code.
`timescale 1ns/1ps

module vinca_dwa (
    input  logic       clk,
    input  logic       off,
    input  logic       dem_en,
    input  logic       test_select,
    input  logic [7:1] thermometer,
    output logic [7:1] cells
);

    logic       enable;
    logic [2:0] pointer;
    int         count;

    always_comb begin
        count = 0;
        for (int k = 1; k <= 7; k++) count += thermometer[k];
        for (int k = 1; k <= 7; k++)
            cells[k] = (enable && !test_select) ? ((k - 1 - pointer + 7) % 7) < count : thermometer[k];
    end

    always_ff @(negedge clk or posedge off)
        if (off) enable <= 1'b0;
        else     enable <= dem_en;

    always_ff @(posedge clk or posedge off)
        if (off)                         pointer <= '0;
        else if (enable && !test_select) pointer <= 3'((pointer + count + 1) % 7);
        else                             pointer <= '0;

endmodule
